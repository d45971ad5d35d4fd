package require tcltest 2.5
namespace import ::tcltest::*
package require asaro

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# One fit of each kit at 25 C over the fit and held-out geometries, shared by the tests below
proc fitted {kit} {
    global fits
    if {![info exists fits($kit)]} {
        set fits($kit) [asaro::fit::kit $kit -temperatures 25 -pairs 400 -seed 1 -groups {fit heldout}]
    }
    return $fits($kit)
}

proc record {kit polarity geometry} {
    foreach record [dict get [fitted $kit] sigmas] {
        if {[dict get $record polarity] eq $polarity && [dict get $record geometry] eq $geometry} {
            return $record
        }
    }
    error "no record of $kit $polarity $geometry"
}

proc correlation {first second} {
    set count [llength $first]
    set mean1 [expr {[tcl::mathop::+ {*}$first] / $count}]
    set mean2 [expr {[tcl::mathop::+ {*}$second] / $count}]
    set products 0.0
    set squares1 0.0
    set squares2 0.0
    foreach x $first y $second {
        set products [expr {$products + ($x - $mean1) * ($y - $mean2)}]
        set squares1 [expr {$squares1 + ($x - $mean1) ** 2}]
        set squares2 [expr {$squares2 + ($y - $mean2) ** 2}]
    }
    return [expr {$products / sqrt($squares1 * $squares2)}]
}

# Held-out misses that signoff/pending lists as asaro:fit:heldout:KIT:DEVICE:COEFFICIENT:GEOMETRY
proc listed_misses {} {
    global root
    set channel [open [file join $root signoff pending] r]
    set listed {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^asaro:fit:heldout:(\S+)} $line -> key]} {
            lappend listed $key
        }
    }
    close $channel
    return $listed
}

# Regression

# 1/sigma^2 weights through the origin: A = sum(x/s) / sum((x/s)^2) with x = 1/sqrt(area).
# By hand for (1 um2, 1.0), (4 um2, 0.6) and (16 um2, 0.3): x/s = 1, 0.8333 and 0.8333,
# A = 2.6667 / 2.3889 = 1.11628.
test matching-1.1 {the weighted fit agrees with a hand calculation} -body {
    format %.5f [asaro::fit::regress {{1 1.0} {4 0.6} {16 0.3}}]
} -result 1.11628

test matching-1.2 {points on the area law give their coefficient exactly} -body {
    format %.9f [asaro::fit::regress {{4 1.0} {16 0.5} {64 0.25}}]
} -result 2.000000000

test matching-1.3 {a fit of two geometries is refused} -body {
    asaro::fit::regress {{4 1.0} {16 0.5}}
} -returnCodes error -result {a fit needs at least 3 geometries, not 2}

test matching-1.4 {a sigma of zero is refused} -body {
    asaro::fit::regress {{4 1.0} {16 0} {64 0.25}}
} -returnCodes error -result {a fit point needs a positive area and sigma, not '16 0'}

test matching-1.5 {a garbled point is refused} -body {
    asaro::fit::regress {{4 1.0} {16 half} {64 0.25}}
} -returnCodes error -result {a fit point needs a positive area and sigma, not '16 half'}

# A = 2 predicts 1.0 at 4 um2: a residual is measured less predicted over predicted,
# a held-out error predicted less measured over measured
test matching-1.6 {residual and held-out error keep their senses} -body {
    list [asaro::fit::predict 2.0 4] [format %.3f [asaro::fit::residual 2.0 4 1.1]] \
        [format %.3f [asaro::fit::prediction_error 2.0 4 0.8]]
} -result {1.0 10.000 25.000}

# Unweighted line with intercept through sigma = 0.1 + 2 x
test matching-1.7 {the diagnostic line finds its intercept and slope} -body {
    lmap value [asaro::fit::diagnostic {{1 2.1} {4 1.1} {16 0.6}}] {format %.4f $value}
} -result {0.1000 2.0000}

# Smallest geometry

test matching-2.1 {the smallest geometry is found in increasing order} -body {
    asaro::fit::smallest {{0.5 0.5} {1 1} {2 1}}
} -result {0.5 0.5}

test matching-2.2 {the smallest geometry is found in decreasing order} -body {
    asaro::fit::smallest {{2 1} {1 1} {0.5 0.5}}
} -result {0.5 0.5}

test matching-2.3 {of two equal areas the narrower is taken, in both orders} -body {
    list [asaro::fit::smallest {{2 2} {1 4}}] [asaro::fit::smallest {{1 4} {2 2}}]
} -result {{1 4} {1 4}}

test matching-2.4 {an empty list has no smallest geometry} -body {
    asaro::fit::smallest {}
} -returnCodes error -result {no geometries to pick the smallest from}

# Bad input

test matching-3.1 {an unknown kit fails before anything runs} -body {
    asaro::fit::kit nokit
} -returnCodes error -result {unknown kit 'nokit': the kit table knows sg13g2, sky130}

test matching-3.2 {a geometry below the kit's minimum is refused} -body {
    asaro::pairs::deck sky130 nmos 0.3 0.5 25 10 1
} -returnCodes error -result {0.3 x 0.5 um is below the minimum of sky130_fd_pr__nfet_01v8 on sky130 (W 0.42 um, L 0.15 um)}

test matching-3.3 {a temperature outside the kit's range is refused} -body {
    asaro::fit::kit sg13g2 -temperatures {25 150}
} -returnCodes error -result {150 C is outside the range of the sg13g2 models (-40 to 125 C)}

test matching-3.4 {a missing model file is named} -setup {
    set saved $asaro::kit::table
    asaro::kit::define nokit [dict replace [dict get $asaro::kit::table sky130] \
        models sky130A/libs.tech/combined/nokit.lib.spice]
} -body {
    asaro::fit::kit nokit
} -cleanup {
    set asaro::kit::table $saved
} -returnCodes error -match glob -result "kit 'nokit' is incomplete: missing */nokit.lib.spice"

test matching-3.5 {a garbled pair table names its line and folder} -body {
    asaro::ngspice::read_table [file join $cases pairs_garbled.txt]
} -returnCodes error -match glob -result {line 4 of pairs_garbled.txt in */cases holds '1.2e-0x', not a number}

test matching-3.6 {a pair table with a short line is refused} -body {
    asaro::ngspice::read_table [file join $cases pairs_short_line.txt]
} -returnCodes error -match glob -result {line 3 of pairs_short_line.txt in */cases does not have 3 numbers}

test matching-3.7 {a pair table that names a vector twice is refused} -body {
    asaro::ngspice::read_table [file join $cases pairs_twice.txt]
} -returnCodes error -match glob -result {table pairs_twice.txt in */cases names a vector twice}

test matching-3.8 {a pair table with too few rows is refused} -body {
    asaro::ngspice::read_table [file join $cases pairs_three_rows.txt] 361
} -returnCodes error -match glob -result {table pairs_three_rows.txt in */cases has 3 rows, not 361}

test matching-3.9 {a missing pair table is an error naming the folder} -body {
    asaro::ngspice::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {ngspice wrote no table no_such_table.txt in */cases}

test matching-3.10 {a device whose gm has no peak inside the sweep is refused} -body {
    asaro::pairs::device {0 0.1 0.2 0.3 0.4 0.5} {0 1e-6 2e-6 3e-6 4e-6 5.5e-6}
} -returnCodes error -result {no transconductance peak inside the sweep}

test matching-3.11 {an unknown option of the fit is refused} -body {
    asaro::fit::kit sky130 -temperature 25
} -returnCodes error -result {unknown fit option -temperature}

# Pair decks and seeds

test matching-4.1 {each geometry and device has its own seed, the same at every temperature} -body {
    set seeds [list [asaro::pairs::seed 1 nmos 3 3] [asaro::pairs::seed 1 nmos 12 6] \
        [asaro::pairs::seed 1 pmos 3 3]]
    set decks [list [asaro::pairs::deck sky130 nmos 3 3 25 2 7] [asaro::pairs::deck sky130 nmos 3 3 100 2 7]]
    list [llength [lsort -unique $seeds]] \
        [regexp -all {option seed=7\n} [join $decks]] [string first ".temp 100" [lindex $decks 1]]
} -match glob -result {3 2 [1-9]*}

test matching-4.2 {a wide SG13G2 device is drawn with fingers} -body {
    regexp -inline {sg13_lv_nmos w=16u l=8u ng=2} [asaro::pairs::deck sg13g2 nmos 16 8 25 2 1]
} -result {{sg13_lv_nmos w=16u l=8u ng=2}}

test matching-4.3 {a rerun with the same seed draws the same pairs} -setup {
    set folder [makeDirectory matching_rerun]
} -body {
    set deck [asaro::pairs::deck sky130 nmos 2 2 25 10 [asaro::pairs::seed 1 nmos 2 2]]
    set runs [list [list [file join $folder first] $deck sky130] [list [file join $folder second] $deck sky130]]
    asaro::ngspice::pool $runs
    set tables {}
    foreach run $runs {
        lappend tables [asaro::pairs::extract \
            [asaro::ngspice::read_table [file join [lindex $run 0] pairs.txt] [asaro::pairs::rows sky130]]]
    }
    expr {[dict get [lindex $tables 0] dvt_mv] eq [dict get [lindex $tables 1] dvt_mv]
          && [asaro::pairs::sigma [dict get [lindex $tables 0] dvt_mv]] > 0}
} -cleanup {
    removeDirectory matching_rerun
} -result 1

test matching-4.4 {two geometries draw uncorrelated pairs} -body {
    set small [dict get [record sky130 nmos {3 3}] dvt_mv]
    set large [dict get [record sky130 nmos {12 6}] dvt_mv]
    expr {abs([correlation $small $large]) < 0.2}
} -result 1

# A term in the model whose measured spread is exactly zero means the mismatch switch did not act
test matching-5.1 {a spread of exactly zero where the scan found a term is an error} -body {
    set rows [list \
        [dict create group fit geometry {2 2} temperature 25 sigma_dvt_mv 2.0] \
        [dict create group fit geometry {4 4} temperature 25 sigma_dvt_mv 0.0]]
    asaro::fit::judge {threshold modelled constant_threshold ""} threshold \
        [dict get $asaro::fit::coefficients threshold] $rows
} -returnCodes error -result {mismatch did not act: the sigma of A_VT is exactly zero at 4x4 um and 25 C}

test matching-5.2 {a class the scan did not find reads not modelled} -body {
    asaro::fit::judge {current_factor {not modelled} constant_current_factor ""} current_factor \
        [dict get $asaro::fit::coefficients current_factor] {}
} -result {value {not modelled}}

# Extracted spreads against the kits' constants by hand.
# SKY130 pfet_01v8 at 4 x 4 um: sqrt(2) x 5.856 mV um / 4 um = 2.070 mV.
# SG13G2 sg13_lv_nmos at 16 x 8 um, where the W and L draws add to factuo per device:
# sqrt((0.005/sqrt(128))^2 + (4 nm/16 um)^2 + (2 nm/8 um)^2) = 0.0565 %, 0.0800 % for a pair.
test matching-6.1 {the dVT spread agrees with the pfet constant by hand} -body {
    set sigma [dict get [record sky130 pmos {4 4}] sigma_dvt_mv]
    expr {abs($sigma / 2.070 - 1) < 0.12 ? "ok" : "off: $sigma mV"}
} -result ok

test matching-6.2 {the dbeta/beta spread agrees with the SG13G2 terms by hand} -body {
    set sigma [dict get [record sg13g2 nmos {16 8}] sigma_dbeta_pct]
    expr {abs($sigma / 0.0800 - 1) < 0.12 ? "ok" : "off: $sigma %"}
} -result ok

# A switch that acted on one device of each pair would give 1/sqrt(2) of the kit's constant
test matching-6.4 {fitted thresholds of plain area terms lie within 10 percent of the kit's constants} -body {
    set ratios {}
    foreach {kit polarity} {sky130 pmos sg13g2 nmos sg13g2 pmos} {
        set outcome [dict get [fitted $kit] devices $polarity 25 threshold]
        lappend ratios [expr {abs([dict get $outcome kit_ratio] - 1) < 0.1}]
    }
    set ratios
} -result {1 1 1}

test matching-6.3 {SKY130's current factor reads not modelled} -body {
    set fit [fitted sky130]
    list [dict get $fit devices nmos 25 current_factor value] [dict get $fit devices pmos 25 current_factor value]
} -result {{not modelled} {not modelled}}

# Held-out acceptance: every fitted coefficient predicts the 400-pair sigma at
# 3 x 3 and 12 x 6 um within 15 percent. A miss passes only where signoff/pending
# lists it, and a listed row that no longer misses fails, so that it is removed.
test matching-7.1 {held-out geometries within 15 percent on both kits at 25 C} -body {
    set listed [listed_misses]
    set misses {}
    set mended {}
    foreach kit {sky130 sg13g2} {
        set fit [fitted $kit]
        foreach polarity {nmos pmos} {
            set name [dict get [asaro::kit::device $kit $polarity] name]
            dict for {class coefficient} $asaro::fit::coefficients {
                set outcome [dict get $fit devices $polarity 25 $class]
                if {[dict get $outcome value] eq "not modelled"} {
                    continue
                }
                dict for {geometry error} [dict get $outcome heldout] {
                    set key $kit:$name:[dict get $coefficient name]:$geometry
                    set missed [expr {abs($error) > 15.0}]
                    if {$missed && $key ni $listed} {
                        lappend misses [format "%s %+.1f%%" $key $error]
                    }
                    if {!$missed && $key in $listed} {
                        lappend mended $key
                    }
                }
            }
        }
    }
    if {[llength $misses] > 0 || [llength $mended] > 0} {
        return "held-out misses: [join $misses {, }]; listed but met: [join $mended {, }]"
    }
    return ok
} -result ok

cleanupTests
