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

# The committed runs. They fail, and never skip, while results/mc400/KIT.csv is
# missing or was run on other sizes than the committed ones.

foreach kit {sky130 sg13g2} {
    set committed [file join $root results mc400 $kit.csv]
    set design_sizes [file join $root designs threshold_comparator $kit sizes.tcl]

    test mc400-6.1-$kit "$kit, the committed run: the extracted layout's tt sigma agrees with the schematic's" -body {
        verdict [asaro::mc400::layout_against_schematic [asaro::mc400::read $committed $design_sizes]]
    } -result holds

    test mc400-6.2-$kit "$kit, the committed run: sign-off's 40-sample tt sigma agrees with the extracted layout's" -body {
        verdict [asaro::mc400::signoff_against_mc400 [asaro::mc400::read $committed $design_sizes] \
            [file join $root build signoff threshold_comparator_$kit]]
    } -result holds
}

# Hot-corner figures

test mc400-7.1 {the worst of a max figure is the greatest and of a min figure the least, in both orders} -body {
    set seeds {10001 10002 10003}
    list [dict get [asaro::mc400::worst_of {7.5e-07 7.9e-07 7.6e-07} $seeds max] worst_seed] \
        [dict get [asaro::mc400::worst_of {7.9e-07 7.5e-07 7.6e-07} $seeds max] worst_seed] \
        [dict get [asaro::mc400::worst_of {1.188 1.181 1.19} $seeds min] worst_seed] \
        [dict get [asaro::mc400::worst_of {1.181 1.188 1.19} $seeds min] worst_seed]
} -result {10002 10001 10002 10001}

test mc400-7.2 {a sample without a value is counted as failed and left out of the worst and the mean} -body {
    set row [asaro::mc400::worst_of {1.19 "" 1.17} {10001 10002 10003} min]
    list [dict get $row worst] [dict get $row samples_failed] [dict get $row mean]
} -result {1.17 1 1.18}

test mc400-7.3 {no sample with a value fails} -body {
    asaro::mc400::worst_of {"" ""} {10001 10002} max
} -returnCodes error -result {none of 2 samples gave a value}

test mc400-7.4 {each sample's figure is read from its own log, a measure line with targ and trig too} -setup {
    set out [makeDirectory hot_out]
    foreach {part text} {
        ff_hot_vcm_0.2_sample_10001 "tpd_rise            =  7.663453e-07 targ=  8.713453e-07 trig=  1.050000e-07"
        ff_hot_vcm_0.2_sample_10002 "tpd_rise = nan"
        ff_hot_vcm_0.6_sample_10001 "tpd_rise = 9e-07"
    } {
        file mkdir [file join $out spec delay $part]
        set channel [open [file join $out spec delay $part run.log] w]
        puts $channel $text
        close $channel
    }
} -body {
    list [asaro::mc400::figure_values $out delay ff_hot {vcm 0.2} tpd_rise {10001 10002 10003}] \
        [asaro::mc400::figure_values $out delay ff_hot {vcm 0.6} tpd_rise {10001}]
} -cleanup {
    removeDirectory hot_out
} -result {{7.663453e-7 {} {}} 9e-7}

test mc400-7.5 {a log that prints the figure twice fails} -setup {
    set out [makeDirectory hot_twice]
    file mkdir [file join $out spec supply ff_hot_sample_10001]
    set channel [open [file join $out spec supply ff_hot_sample_10001 run.log] w]
    puts $channel "vout_high_v = 1.18\nvout_high_v = 1.19"
    close $channel
} -body {
    asaro::mc400::figure_values $out supply ff_hot "" vout_high_v {10001}
} -cleanup {
    removeDirectory hot_twice
} -returnCodes error -match glob -result {*run.log prints vout_high_v 2 times}

test mc400-7.6 {the hot-corner table written for the test reads back with its rows} -body {
    set table [asaro::mc400::read_hot [file join $cases mc400_hot_nominal.csv] $sizes]
    list [dict get $table corner] [lmap row [dict get $table rows] {dict get $row worst}]
} -result {ff_hot {1.1812 7.91e-07}}

test mc400-7.7 {a garbled worst, a missing corner line and other sizes are refused} -body {
    list [catch {asaro::mc400::read_hot [file join $cases mc400_hot_garbled.csv] $sizes} message] \
        [string match "line 8 of *mc400_hot_garbled.csv is garbled*" $message] \
        [catch {asaro::mc400::read_hot [file join $cases mc400_hot_no_corner.csv] $sizes} message] \
        [string match "*it has no '# corner:' line" $message] \
        [catch {asaro::mc400::read_hot [file join $cases mc400_hot_nominal.csv] [file join $cases mc400_sizes_other.tcl]} \
            message options] [lrange [dict get $options -errorcode] 0 2]
} -result {1 1 1 1 1 {ASARO MC400 SIZES}}

test mc400-7.8 {a written hot-corner table reads back the same} -setup {
    set out [makeDirectory hot_written]
} -body {
    set table [asaro::mc400::read_hot [file join $cases mc400_hot_nominal.csv] $sizes]
    set path [asaro::mc400::write_hot [file join $out again.csv] [dict create made_by test signoff {one two} \
        seed 1 corner ff_hot sizes tests/cases/mc400_sizes.tcl sha256 [asaro::mc400::checksum $sizes] \
        rows [dict get $table rows]]]
    expr {[dict get [asaro::mc400::read_hot $path $sizes] rows] eq [dict get $table rows]}
} -cleanup {
    removeDirectory hot_written
} -result 1

test mc400-7.9 {the delay bench's settings come from the limits, and a kit without hot figures has none} -body {
    list [asaro::mc400::settings sg13g2 delay] [asaro::mc400::settings sg13g2 supply] [asaro::mc400::hot_check sky130]
} -result {{{vcm 0.2} {vcm 0.4} {vcm 0.6}} {} {}}

test mc400-7.10 {a missing hot-corner table and one without rows are refused} -body {
    list [catch {asaro::mc400::read_hot [file join $cases nokit_hot.csv] $sizes} message options] \
        [lrange [dict get $options -errorcode] 0 2] \
        [catch {asaro::mc400::read_hot [file join $cases mc400_hot_no_rows.csv] $sizes} message] \
        [string match "*mc400_hot_no_rows.csv holds no rows" $message]
} -result {1 {ASARO MC400 MISSING} 1 1}

test mc400-7.11 {signoff's voided runs of one setting may not exceed the samples without a value} -body {
    set printed [list "delay ff_hot vcm=0.2 mismatch: 2 of 400 runs failed: ngspice error" \
        "delay ff_hot vcm=0.6 mismatch: 1 of 400 runs failed: ngspice error"]
    list [catch {asaro::mc400::voided_check $printed delay ff_hot {vcm 0.2} {samples_failed 1} out} message] \
        [string match "signoff voided 2 runs of delay at ff_hot vcm=0.2, but only 1 logs lack a value*" $message] \
        [catch {asaro::mc400::voided_check $printed delay ff_hot {vcm 0.6} {samples_failed 1} out}] \
        [catch {asaro::mc400::voided_check $printed delay ff_hot {vcm 0.4} {samples_failed 0} out}]
} -result {1 1 0 0}

test mc400-7.12 {a hot-corner row with more failed samples than samples, and a row given twice, are refused} -body {
    list [catch {asaro::mc400::read_hot [file join $cases mc400_hot_failed_over.csv] $sizes} message] \
        [string match "line 7 of *mc400_hot_failed_over.csv is garbled*" $message] \
        [catch {asaro::mc400::read_hot [file join $cases mc400_hot_twice.csv] $sizes} message] \
        [string match "*mc400_hot_twice.csv has two rows for delay tpd_rise vcm=0.2" $message]
} -result {1 1 1 1}

# The committed hot-corner run of SG13G2: on the committed sizes, with no sample
# lost, every figure within its row's limit
test mc400-8.1 {sg13g2, the committed hot-corner run holds the output-high and delay rows at every sample} -body {
    set table [asaro::mc400::read_hot [file join $root results mc400 sg13g2_ff_hot.csv] \
        [file join $root designs threshold_comparator sg13g2 sizes.tcl]]
    set limits [asaro::limits::for_kit sg13g2]
    set high [dict get [asaro::limits::spec $limits output_high] min]
    set delay [dict get [asaro::limits::spec $limits delay] max]
    set found {}
    foreach row [dict get $table rows] {
        set figure [dict get $row figure]
        set worst [dict get $row worst]
        set holds [expr {$figure eq "vout_high_v" ? $worst >= $high : $worst * 1e6 <= $delay}]
        lappend found [list $figure [dict get $row at] [dict get $row samples] [dict get $row samples_failed] $holds]
    }
    lsort $found
} -result {{tpd_rise vcm=0.2 400 0 1} {tpd_rise vcm=0.4 400 0 1} {tpd_rise vcm=0.6 400 0 1} {vout_high_v {} 400 0 1}}

cleanupTests
