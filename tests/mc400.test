package require tcltest 2.5
namespace import ::tcltest::*
package require asaro

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set sizes [file join $cases mc400_sizes.tcl]
set signoff_cases [file join $cases mc400_signoff]

proc table {name} {
    asaro::mc400::read [file join $::cases $name] $::sizes
}

# holds, or the ratio and the bound that it misses
proc verdict {check} {
    if {[dict get $check holds]} {
        return holds
    }
    format "ratio %.4f outside 1 +- %.4f" [dict get $check ratio] [dict get $check bound]
}

# Reading the table

test mc400-1.1 {a table on the same sizes is read with every view and corner} -body {
    set read [table mc400_nominal.csv]
    list [dict get $read seed] [dict keys [dict get $read rows extracted]] \
        [dict get $read rows schematic tt]
} -result {{1, so the samples are numbered 10001 to 10400} {tt ss_cold ss_hot ff_cold ff_hot}\
    {samples 400 samples_failed 0 mean_mv -0.2200 sigma_mv 1.0000}}

test mc400-1.2 {rows in another order read the same} -body {
    set reordered [table mc400_reordered.csv]
    set nominal [table mc400_nominal.csv]
    lsort -unique [lmap pair [asaro::mc400::wanted] {
        expr {[dict get $reordered rows {*}$pair] eq [dict get $nominal rows {*}$pair]}
    }]
} -result 1

test mc400-1.3 {a missing table names the make target} -body {
    asaro::mc400::read [file join $cases nokit_mc400.csv] $sizes
} -returnCodes error -match glob -result {cannot read */nokit_mc400.csv: run make mc400 first}

test mc400-1.4 {a table run on other sizes is refused} -body {
    asaro::mc400::read [file join $cases mc400_nominal.csv] [file join $cases mc400_sizes_other.tcl]
} -returnCodes error -match glob -result {*mc400_nominal.csv was run on other sizes than *mc400_sizes_other.tcl\
    holds now (sha256 a73b66f3*, now 2713a448*): run make mc400 again}

test mc400-1.5 {a sigma that is no number is refused, naming its line} -body {
    table mc400_garbled.csv
} -returnCodes error -match glob -result {line 11 of *mc400_garbled.csv is garbled: extracted,ff_hot,400,0,-0.2000,nan}

test mc400-1.6 {a missing corner is named} -body {
    table mc400_no_ff_hot.csv
} -returnCodes error -match glob -result {*mc400_no_ff_hot.csv has no row for the extracted view at ff_hot}

test mc400-1.7 {a missing view is named} -body {
    table mc400_no_schematic.csv
} -returnCodes error -match glob -result {*mc400_no_schematic.csv has no row for the schematic view at tt}

test mc400-1.8 {a file that is no table of make mc400 is refused} -body {
    asaro::mc400::read [file join $cases mc400_run_value.txt] $sizes
} -returnCodes error -match glob -result {*mc400_run_value.txt is not a table of make mc400: it has no '# made by:' line}

# Samples

test mc400-2.1 {a run without a number counts as failed, and is never a zero} -setup {
    set out [makeDirectory mc400_sim]
    foreach {seed name} {10001 value 10002 no_crossing 10003 nan} {
        file mkdir [file join $out spec offset tt_sample_$seed]
        file copy -force [file join $cases mc400_run_$name.txt] [file join $out spec offset tt_sample_$seed run.log]
    }
} -body {
    asaro::mc400::sample_values $out tt [asaro::mc400::seeds 1 4]
} -cleanup {
    removeDirectory mc400_sim
} -result {-0.882514 {} {} {}}

test mc400-2.2 {the statistics leave failed samples out and count them} -body {
    asaro::mc400::statistics {1.0 {} 2.0 3.0}
} -result {samples 4 samples_failed 1 mean_mv 2.0000 sigma_mv 1.0000}

test mc400-2.3 {fewer than two values give no sigma} -body {
    asaro::mc400::statistics {1.0 {} {}}
} -returnCodes error -result {only 1 of 3 samples gave a value}

test mc400-2.4 {samples are numbered from the seed's base, as signoff numbers them} -body {
    list [asaro::mc400::seeds 0 2] [asaro::mc400::seeds 1 2]
} -result {{1 2} {10001 10002}}

# Bound

# 3 * sqrt(1/78 + 1/798) = 0.35590, 3 * sqrt(2/798) = 0.15019, 2 * sqrt(1/78 + 1/798) = 0.23726
test mc400-3.1 {the bound against hand values} -body {
    lmap arguments {{40 400} {400 400} {40 400 2}} {
        format %.5f [asaro::mc400::sigma_bound {*}$arguments]
    }
} -result {0.35590 0.15019 0.23726}

test mc400-3.2 {a bound needs two or more samples} -body {
    asaro::mc400::sigma_bound 1 400
} -returnCodes error -result {a sigma needs 2 or more samples, not 1}

# Layout against schematic

test mc400-4.1 {a layout sigma just inside the bound holds, above and below} -body {
    lmap name {mc400_dr11_inside_high.csv mc400_dr11_inside_low.csv} {
        verdict [asaro::mc400::layout_against_schematic [table $name]]
    }
} -result {holds holds}

test mc400-4.2 {a layout sigma just past the bound fails, above and below} -body {
    lmap name {mc400_dr11_past_high.csv mc400_dr11_past_low.csv} {
        verdict [asaro::mc400::layout_against_schematic [table $name]]
    }
} -result {{ratio 1.1510 outside 1 +- 0.1502} {ratio 0.8490 outside 1 +- 0.1502}}

test mc400-4.3 {a row with failed samples is not compared} -body {
    asaro::mc400::layout_against_schematic [table mc400_failed_samples.csv]
} -returnCodes error -result {2 of 400 samples failed on the extracted view at tt, so its sigma is not comparable}

# Sign-off against the 400 samples

test mc400-5.1 {sign-off's tt sigma is read beside report.json, whose figure is the worst corner} -body {
    asaro::mc400::signoff_sigma $signoff_cases tt
} -result {1.0 40}

test mc400-5.2 {a sign-off sigma just inside the bound holds, above and below} -body {
    lmap name {mc400_signoff_inside_high.csv mc400_signoff_inside_low.csv} {
        verdict [asaro::mc400::signoff_against_mc400 [table $name] $signoff_cases]
    }
} -result {holds holds}

test mc400-5.3 {a sign-off sigma just past the bound fails, above and below} -body {
    lmap name {mc400_signoff_past_high.csv mc400_signoff_past_low.csv} {
        verdict [asaro::mc400::signoff_against_mc400 [table $name] $signoff_cases]
    }
} -result {{ratio 1.3570 outside 1 +- 0.3559} {ratio 0.6430 outside 1 +- 0.3559}}

test mc400-5.4 {a missing sign-off run fails} -body {
    asaro::mc400::signoff_sigma [file join $cases nokit_signoff]
} -returnCodes error -match glob -result {cannot read */nokit_signoff/report.json: run signoff run (make test) first}

# The committed run. It fails, and never skips, while results/mc400/sky130.csv is
# missing or was run on other sizes than the committed ones.

set committed [file join $root results mc400 sky130.csv]
set design_sizes [file join $root designs threshold_comparator sky130 sizes.tcl]

test mc400-6.1 {the committed run: the extracted layout's tt sigma agrees with the schematic's} -body {
    verdict [asaro::mc400::layout_against_schematic [asaro::mc400::read $committed $design_sizes]]
} -result holds

test mc400-6.2 {the committed run: sign-off's 40-sample tt sigma agrees with the extracted layout's} -body {
    verdict [asaro::mc400::signoff_against_mc400 [asaro::mc400::read $committed $design_sizes] \
        [file join $root build signoff threshold_comparator_sky130]]
} -result holds

cleanupTests
