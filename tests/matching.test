package require tcltest 2.5
namespace import ::tcltest::*
package require asaro

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# One fit of each kit at 25 C over the fit, edge and held-out geometries, from
# the sigmas that make fit committed, shared by the tests below
proc fitted {kit} {
    global fits root
    if {![info exists fits($kit)]} {
        set fits($kit) [asaro::fit::from_tables $kit [file join $root results matching] 25]
    }
    return $fits($kit)
}

proc bipolar_names {kit} {
    dict keys [dict get [asaro::kit::get $kit] bipolar]
}

proc record {kit polarity geometry} {
    foreach record [dict get [fitted $kit] sigmas] {
        if {[dict get $record polarity] eq $polarity && [dict get $record geometry] eq $geometry} {
            return $record
        }
    }
    error "no record of $kit $polarity $geometry"
}

# The record of a spot with its pairs, from the cache that make fit-spots left
proc spot_record {kit polarity geometry} {
    foreach {spot record} [asaro::spots::measure $kit] {
        if {[lindex $spot 1] eq $polarity && [lindex $spot 2] eq $geometry} {
            return $record
        }
    }
    error "no spot of $kit $polarity $geometry"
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
    format %.5f [dict get [asaro::fit::area_fit {{1 1.0 400} {4 0.6 400} {16 0.3 400}}] value]
} -result 1.11628

test matching-1.2 {points on the area law give their coefficient exactly} -body {
    format %.9f [dict get [asaro::fit::area_fit {{4 1.0 400} {16 0.5 400} {64 0.25 400}}] value]
} -result 2.000000000

test matching-1.3 {a fit of two geometries is refused} -body {
    asaro::fit::area_fit {{4 1.0 400} {16 0.5 400}}
} -returnCodes error -result {a fit needs at least 3 geometries, not 2}

test matching-1.4 {a sigma of zero is refused} -body {
    asaro::fit::area_fit {{4 1.0 400} {16 0 400} {64 0.25 400}}
} -returnCodes error -result {a fit point needs a positive area and sigma, not '16 0 400'}

test matching-1.5 {a garbled point is refused} -body {
    asaro::fit::area_fit {{4 1.0 400} {16 half 400} {64 0.25 400}}
} -returnCodes error -result {a fit point needs a positive area and sigma, not '16 half 400'}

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

# The kit's law: terms held at zero or above

# By hand for rows {variance x1 x2} = {1 1 0} {1 0 1} {2 1 1} {4 2 1}: the scaled
# rows are (1, 0), (0, 1), (0.5, 0.5) and (0.5, 0.25), so Z'Z = [1.5 0.375; 0.375
# 1.3125] and Z'1 = (2, 1.75), with determinant 1.828125. Cramer's rule gives
# 1.96875/1.828125 = 14/13 and 1.875/1.828125 = 40/39. The residual sum is 2/39
# on 2 degrees of freedom, and the diagonal of the inverse is 0.717949 and
# 0.820513, so the standard errors are 0.13568 and 0.14505, and with t = 4.3027
# both lower bounds stay above zero. At 401 pairs a row the sampling variance of
# a scaled row is 2/400, so the residuals give a chi-square of 10.26 on 2
# degrees of freedom, past its 5 percent point of 5.99: they set the errors.
test matching-1.8 {the weighted fit of two terms agrees with a hand calculation} -body {
    set fit [asaro::fit::regress_terms {{1 1 0} {1 0 1} {2 1 1} {4 2 1}} {401 401 401 401}]
    list [lmap value [dict get $fit values] {format %.5f $value}] \
        [lmap value [dict get $fit errors] {format %.5f $value}] [dict get $fit resolved]
} -result {{1.07692 1.02564} {0.13568 0.14505} {1 1}}

# Unconstrained, these rows give 1.0117 and -0.2113. Held at zero, the second
# term drops out, and the first is sum(z)/sum(z^2) = 4.25/4.5625 = 0.93151.
test matching-1.9 {a term whose unconstrained square is negative comes out zero and not resolved} -body {
    set fit [asaro::fit::regress_terms {{1 1 0.1} {2 2 0.1} {0.8 1 1} {5 5 0.1}} {401 401 401 401}]
    list [lmap value [dict get $fit values] {format %.5f $value}] [dict get $fit resolved] \
        [expr {[lindex [dict get $fit upper] 1] > 0}]
} -result {{0.93151 0.00000} {1 0} 1}

test matching-1.10 {geometries of aspect ratios 1 and 2 alone cannot separate the area, width and length terms} -body {
    set rows {}
    foreach geometry [dict get $asaro::fit::groups fit] {
        lassign $geometry w l
        lappend rows [list [expr {2.0 / ($w * $l)}] {*}[asaro::fit::law_terms {form additive edges {width length}} $w $l]]
    }
    asaro::fit::regress_terms $rows [lrepeat [llength $rows] 400]
} -returnCodes error -match glob -result {the geometries cannot separate the 3 terms: the condition number is *, over 1000}

# Two columns (1, 1, 1, 1) and (1, 1 + d, 1, 1) have a condition number of 1000
# at d = 0.0046241
test matching-1.11 {a condition number just past 1000 is refused, and just below it is not} -body {
    set found {}
    foreach d {0.00460 0.00465} {
        set rows [list {1 1 1} [list 1 1 [expr {1 + $d}]] {1 1 1} {1 1 1}]
        lappend found [format %.0f [asaro::fit::condition [lmap row $rows {lrange $row 1 end}]]] \
            [catch {asaro::fit::regress_terms $rows {400 400 400 400}}]
    }
    set found
} -result {1005 1 994 0}

test matching-1.12 {negative, garbled and missing regression inputs are refused} -body {
    set counts {400 400 400 400}
    list [catch {asaro::fit::regress_terms {{1 1 0} {-1 0 1} {2 1 1} {4 2 1}} $counts} message] $message \
        [catch {asaro::fit::regress_terms {{1 1 0} {1 0 one} {2 1 1} {4 2 1}} $counts} message] $message \
        [catch {asaro::fit::regress_terms {{1 1 0} {1 0} {2 1 1} {4 2 1}} $counts} message] $message \
        [catch {asaro::fit::regress_terms {{1 1 0} {1 0 1} {2 1 1}} $counts} message] $message \
        [catch {asaro::fit::regress_terms {{1 1 0} {1 0 1} {2 1 1} {4 2 1}} {400 400 400}} message] $message \
        [catch {asaro::fit::regress_terms {{1 1 0} {1 0 1} {2 1 1} {4 2 1}} {400 400 1 400}} message] $message
} -result {1 {a regression row needs a positive variance, not '-1 0 1'} 1 {a regression row needs terms of zero or above, not '1 0 one'} 1 {a regression row needs a variance and 2 terms, not '1 0'} 1 {a fit of 2 terms needs at least 4 geometries, not 3} 1 {a regression of 4 rows needs 4 counts of pairs, not 3} 1 {a sigma needs at least 2 pairs behind it, not '1'}}

# The law's rows come from measured sigmas, which must be positive numbers
test matching-1.13 {a negative, garbled or missing sigma is refused before the law is fitted} -body {
    set scan {threshold modelled geometry {not modelled} constant_threshold 0.005 terms {}}
    set found {}
    foreach sigma {-1.5 1.5x ""} {
        set rows {}
        foreach geometry {{2 2} {4 2} {4 4} {0.5 8}} {
            lappend rows [dict create group fit geometry $geometry sigma_dvt_mv 1.0 pairs 400]
        }
        if {$sigma eq ""} {
            lset rows 3 [dict remove [lindex $rows 3] sigma_dvt_mv]
        } else {
            lset rows 3 [dict replace [lindex $rows 3] sigma_dvt_mv $sigma]
        }
        catch {asaro::fit::judge_law $scan threshold sigma_dvt_mv $rows} message
        lappend found $message
    }
    set found
} -result {{the sigma_dvt_mv of 0.5x8 um is '-1.5', not a positive number} {the sigma_dvt_mv of 0.5x8 um is '1.5x', not a positive number} {the row of 0.5x8 um has no sigma_dvt_mv}}

# By hand with A = B_W = B_L = 1 at 2 x 1 um: one instance gives 1/2 + 1/4 + 1 =
# 1.75, two instances of 1 x 1 um give (1 + 1 + 1)/2 = 1.5
test matching-1.14 {the law's sigma of one instance and of one instance a finger} -body {
    set law {form additive edges {width length} coefficients {area 1.0 width 1.0 length 1.0}}
    list [format %.5f [asaro::fit::law_sigma $law 2 1]] [format %.5f [asaro::fit::law_sigma $law 2 1 2]] \
        [catch {asaro::fit::law_sigma $law 0 1}] [catch {asaro::fit::law_sigma $law 2 1 0}]
} -result {1.32288 1.22474 1 1}

# The SKY130 nfet term carries (0.064/l + 0.992)(0.245/w + 0.965)(0.056/(w l) +
# 0.999); at 0.5 x 8 um over its limit 0.992 x 0.965 x 0.999 that is
# 1.000 x 1.455 x 1.013 / 0.95632 = 1.54123. The pfet term is a plain area term.
test matching-1.15 {the law's form and factor follow the model text of each kit} -body {
    set nfet [asaro::fit::scan sky130 nmos]
    set pfet [asaro::fit::scan sky130 pmos]
    set nmos [asaro::fit::scan sg13g2 nmos]
    list [asaro::fit::form $nfet threshold] [asaro::fit::form $pfet threshold] \
        [asaro::fit::form $nmos threshold] [asaro::fit::form $nmos current_factor] \
        [asaro::fit::form $nfet current_factor] [asaro::fit::edges $nmos] [asaro::fit::edges $nfet] \
        [format %.5f [asaro::fit::factor $nfet threshold 0.5 8]] [format %.5f [asaro::fit::factor $pfet threshold 0.5 8]]
} -result {factor area propagated propagated {not modelled} {width length} {} 1.54123 1.00000}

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

test matching-4.5 {every geometry of every group draws with its own seed, and the old grid keeps its seeds} -body {
    set seeds {}
    foreach polarity {nmos pmos} {
        dict for {group geometries} $asaro::fit::groups {
            foreach geometry $geometries {
                lappend seeds [asaro::pairs::seed 1 $polarity {*}$geometry]
            }
        }
    }
    list [expr {[llength $seeds] == [llength [lsort -unique $seeds]]}] [asaro::pairs::seed 1 nmos 3 3] \
        [asaro::pairs::seed 1 nmos 16 0.15] [asaro::pairs::seed 1 nmos 16 0.18] \
        [catch {asaro::pairs::seed 1 nmos 0 1}]
} -result {1 10607 18216 18219 1}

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
    set small [dict get [spot_record sky130 nmos {3 3}] dvt_mv]
    set large [dict get [spot_record sky130 nmos {8 0.18}] dvt_mv]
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

# The kit's law against the kits' own terms by hand. The SKY130 nfet draws
# 3.356 mV um times factors whose limit for a large device is 0.992 x 0.965 x
# 0.999 = 0.95632, so A = sqrt(2) x 3.356 x 0.95632 = 4.539 mV um for a pair.
# SG13G2 draws factuo with 0.5 (nmos) and 0.33 (pmos) %um, W with 4 nm and L with
# 2 nm a device, so for a pair A = 0.707 and 0.467 %um, and an additive law would
# read B_W = 0.566 %um and B_L = 0.283 %um where beta follows 1/W and 1/L. The
# propagated law fits A alone, and its ratio to the kit's constant is checked
# too. The bounds catch a factor of 2 and a swap of the width and length terms;
# they are wider for the additive edge terms because the extracted current
# factor feels an L draw less than 2 nm/L at short channels.
test matching-6.5 {the kit's law against the kits' terms by hand} -body {
    set found {}
    set law [dict get [fitted sky130] devices nmos 25 threshold law]
    set value [dict get $law terms area value]
    lappend found [dict get $law form] [expr {abs($value / 4.539 - 1) < 0.1 ? "ok" : "off: $value"}]
    foreach {polarity area} {nmos 0.707 pmos 0.467} {
        set outcome [dict get [fitted sg13g2] devices $polarity 25 current_factor]
        set law [dict get $outcome law]
        set value [dict get $law terms area value]
        lappend found [dict get $law form] [expr {abs($value / $area - 1) < 0.1 ? "ok" : "off: area $value"}] \
            [expr {abs([dict get $law kit_ratio] * $area / $value - 1) < 0.01 ? "ok" : "off: ratio"}]
        foreach {name expected} {width 0.566 length 0.283} {
            set value [dict get $outcome additive terms $name value]
            lappend found [expr {abs($value / $expected - 1) < 0.25 ? "ok" : "off: additive $name $value"}]
        }
    }
    set found
} -result {factor ok propagated ok ok ok ok propagated ok ok ok ok}

test matching-6.3 {SKY130's current factor reads not modelled} -body {
    set fit [fitted sky130]
    list [dict get $fit devices nmos 25 current_factor value] [dict get $fit devices pmos 25 current_factor value]
} -result {{not modelled} {not modelled}}

# Bipolar pairs

# A sweep of 10 mV steps from 0.40 V whose collector current rises in each step
# with the given ideality factors, at 25 C
proc synthetic {factors} {
    set thermal [expr {1.380649e-23 * 298.15 / 1.602176634e-19}]
    set vbe {0.4}
    set currents {1e-9}
    foreach factor $factors {
        lappend vbe [format %.2f [expr {[lindex $vbe end] + 0.01}]]
        lappend currents [expr {[lindex $currents end] * exp(0.01 / ($factor * $thermal))}]
    }
    list $vbe $currents
}

test matching-8.1 {an ideal exponential reads an ideality factor of 1} -body {
    lassign [synthetic {1 1 1 1}] vbe currents
    lmap factor [asaro::bipolar::ideality $vbe $currents 25] {format %.6f $factor}
} -result {1.000000 1.000000 1.000000}

# Inner point i sees the steps on each side: 1.10 below 0.43 V, 1.00 from there to
# 0.54 V and rising above. The least factor (1.00) is first met at 0.44 V; 0.56 V
# reads 1.0199, inside 2 percent, and 0.57 V 1.0448. sigma(dIc/Ic) is 3 percent
# high at 0.56 V, so the region ends at 0.55 V.
test matching-8.2 {the ideal region ends where the ideality factor or the spread leaves its tolerance} -body {
    lassign [synthetic {1.1 1.1 1.1 1 1 1 1 1 1 1 1 1 1 1 1 1.01 1.03 1.06 1.1 1.2}] vbe currents
    set sigmas [lrepeat 21 1.0]
    lset sigmas 16 1.03
    set region [asaro::bipolar::region $vbe $currents $sigmas 25]
    list [dict get $region low] [dict get $region high] [format %.4f [dict get $region least]]
} -result {0.44 0.55 1.0000}

test matching-8.3 {a fixed VBE just outside the ideal region is refused, at either end} -body {
    set region {low 0.44 high 0.55}
    list [catch {asaro::bipolar::check_region test 0.55 $region}] \
        [catch {asaro::bipolar::check_region test 0.44 $region}] \
        [catch {asaro::bipolar::check_region test 0.56 $region} message] $message \
        [catch {asaro::bipolar::check_region test 0.43 $region}]
} -result {0 0 1 {VBE 0.56 V lies outside the ideal region of test (0.44 to 0.55 V), where the ideality factor of the collector current stays within 2 percent of its least value and sigma(dIc/Ic) within 2 percent of its value there} 1}

# Two straight stretches of the Gummel plot with a bend of 5 percent between
# them: the region is the straighter one, whichever side it lies on. The points
# next to the bend see one step of each and read 1.024, outside 2 percent.
test matching-8.4 {the region is found around the least ideality factor in both orders} -body {
    set low [lrepeat 8 1.0]
    set bend [lrepeat 4 1.05]
    set high [lrepeat 8 1.015]
    set sigmas [lrepeat 21 1.0]
    set found {}
    foreach factors [list [concat $low $bend $high] [concat $high $bend $low]] {
        lassign [synthetic $factors] vbe currents
        set region [asaro::bipolar::region $vbe $currents $sigmas 25]
        lappend found [dict get $region low] [dict get $region high]
    }
    set found
} -result {0.41 0.47 0.53 0.59}

test matching-8.5 {a collector current that does not rise, and short lists, are refused} -body {
    list [catch {asaro::bipolar::ideality {0.4 0.41 0.42} {1e-9 1e-9 1e-9} 25} message] $message \
        [catch {asaro::bipolar::region {0.4 0.41} {1e-9 2e-9} {1 1} 25} message] $message
} -result {1 {the collector current does not rise with VBE at 0.41 V} 1 {a region needs at least 3 sweep points with one current and one sigma each}}

test matching-8.6 {each side holds k repeated instances at VCB = 0, never m=} -body {
    set decks [asaro::bipolar::decks sg13g2 npn13G2 3 "" 25 2 1]
    set deck [lindex $decks 0 1]
    list [llength $decks] [regexp -all -line {^x1a_[0-9] c1a b 0 0 npn13G2$} $deck] \
        [regexp -all -line {^vc1a b c1a 0$} $deck] [regexp -nocase {\sm=} $deck] \
        [regexp -all -line {^\.options klu$} $deck]
} -result {1 3 1 0 1}

test matching-8.7 {a large multiplicity is split into decks of at most 6400 instances, each with its own seed} -body {
    set decks [asaro::bipolar::decks sg13g2 npn13G2 32 "" 25 400 1]
    list [asaro::bipolar::splits 32 400] [asaro::bipolar::splits 24 400] [asaro::bipolar::splits 8 400] \
        [llength [lsort -unique [lmap deck $decks {lindex $deck 0}]]]
} -result {{100 100 100 100} {100 100 100 100} 400 4}

test matching-8.8 {bipolar seeds differ between devices, multiplicities, Nx and splits} -body {
    set seeds {}
    foreach name [bipolar_names sky130] {
        foreach k {1 2 3 4 6 8 16 24 32} {
            foreach split {0 1 2 3} {
                lappend seeds [asaro::bipolar::seed 1 sky130 $name $k "" $split]
            }
        }
    }
    foreach nx {1 2 4 8 10} {
        lappend seeds [asaro::bipolar::seed 1 sg13g2 npn13G2 1 $nx 0]
    }
    list [llength $seeds] [llength [lsort -unique $seeds]] [expr {[lindex [lsort -integer $seeds] 0] > 29999}]
} -result {185 185 1}

test matching-8.9 {bad bipolar requests are refused with their reason} -body {
    list [catch {asaro::bipolar::decks sg13g2 npn13G2 4 "" 150 10 1} message] $message \
        [catch {asaro::bipolar::decks sg13g2 nokit_npn 4 "" 25 10 1} message] $message \
        [catch {asaro::bipolar::decks sg13g2 npn13G2 1 11 25 10 1} message] $message \
        [catch {asaro::bipolar::decks sky130 sky130_fd_pr__pnp_05v5_W0p68L0p68 1 2 25 10 1} message] $message \
        [catch {asaro::bipolar::decks sg13g2 npn13G2 0 "" 25 10 1} message] $message
} -result {1 {150 C is outside the range of the sg13g2 models (-40 to 125 C)} 1 {sg13g2 fits no bipolar device 'nokit_npn': it fits npn13G2} 1 {Nx of npn13G2 must be a whole number from 1 to 10, not '11'} 1 {sky130_fd_pr__pnp_05v5_W0p68L0p68 on sky130 has no Nx parameter} 1 {a multiplicity must be a whole number of at least 1, not '0'}}

test matching-8.10 {an odd or currentless pair table is refused} -body {
    list [catch {asaro::bipolar::extract [list [dict create v-sweep {0.4 0.5} i(vc1a) {1e-9 2e-9}]]} message] \
        $message \
        [catch {asaro::bipolar::extract [list [dict create v-sweep {0.4 0.5} i(vc1a) {0 2e-9} i(vc1b) {1e-9 2e-9}]]} message] \
        $message [catch {asaro::bipolar::point {0.4 0.5} 0.45} message] $message
} -result {1 {the table holds an odd number of collector currents} 1 {i(vc1a) carries no collector current at 0.4 V} 1 {VBE 0.45 V is not a point of the sweep (0.4 to 0.5 V)}}

# By hand: npn13G2 draws its area with 10 percent a device, so k = 4 in parallel
# spread 5 percent a side and sqrt(2) x 5 = 7.07 percent a pair. The 1 x 1 um
# SKY130 npn draws its saturation current with 1.58 x 0.3 = 0.474 percent, so
# sqrt(2) x 0.474 / 2 = 0.335 percent at k = 4.
test matching-8.11 {the dIc/Ic spreads agree with the kits' terms by hand} -body {
    set found {}
    foreach {kit name expected} {sg13g2 npn13G2 7.071 sky130 sky130_fd_pr__npn_05v5_W1p00L1p00 0.3352} {
        set sigma [dict get [record $kit $name {k 4}] sigma_dic_pct]
        lappend found [expr {abs($sigma / $expected - 1) < 0.12 ? "ok" : "off: $sigma %"}]
    }
    set found
} -result {ok ok}

# A switch that acted on one device of each pair gives 1/sqrt(2) of the kit's constant
test matching-8.12 {every fitted A-factor lies within 10 percent of the kit's constant} -body {
    set found {}
    foreach kit {sky130 sg13g2} {
        foreach name [bipolar_names $kit] {
            set outcome [dict get [fitted $kit] devices $name 25 bipolar]
            lappend found [expr {abs([dict get $outcome kit_ratio] - 1) < 0.1 ? 1 : "$name [dict get $outcome kit_ratio]"}]
        }
    }
    set found
} -result {1 1 1 1 1 1}

test matching-8.13 {the fixed VBE of npn13G2 lies inside the region of its sweep, and 10 mV above it does not} -body {
    set record [spot_record sg13g2 npn13G2 {k 2}]
    set region [asaro::bipolar::region [dict get $record sweep_vbe_v] [dict get $record sweep_ic_a] \
        [dict get $record sweep_sigma_pct] 25]
    set above [expr {[dict get $region high] + 0.01}]
    list [catch {asaro::bipolar::check_region npn13G2 0.65 $region}] \
        [catch {asaro::bipolar::check_region npn13G2 $above $region} message] \
        [string match "VBE $above V lies outside the ideal region of npn13G2 *" $message]
} -result {0 1 1}

test matching-8.14 {a bipolar class the scan did not find reads not modelled} -body {
    asaro::fit::judge {bipolar {not modelled} constant_bipolar ""} bipolar $asaro::fit::bipolar_coefficient {}
} -result {value {not modelled}}

# Held-out acceptance, on the sigmas that make fit committed: the kit's law of
# every fitted coefficient predicts the 400-pair sigma at every held-out geometry, and every bipolar A-factor at k = 6
# and 24, within 15 percent. A miss passes only where signoff/pending lists it,
# and a listed row that no longer misses fails, so that it is removed. The plain
# area law's errors are printed beside the law's.
test matching-7.1 {held-out geometries and multiplicities within 15 percent on both kits at 25 C} -body {
    set listed [listed_misses]
    set misses {}
    set mended {}
    set lines {}
    foreach kit {sky130 sg13g2} {
        set fit [fitted $kit]
        set errors {}
        foreach polarity {nmos pmos} {
            set name [dict get [asaro::kit::device $kit $polarity] name]
            dict for {class coefficient} $asaro::fit::coefficients {
                set outcome [dict get $fit devices $polarity 25 $class]
                if {[dict get $outcome value] eq "not modelled"} {
                    continue
                }
                set law [dict get $outcome law]
                dict for {geometry error} [dict get $law heldout] {
                    lappend errors $kit:$name:[dict get $coefficient name]:$geometry $error
                    lappend lines [format "  %-46s %-8s %-9s law %+6.1f%%  area law %+6.1f%%" \
                        $name [dict get $coefficient name] $geometry $error \
                        [dict get $outcome heldout $geometry]]
                }
            }
        }
        foreach name [bipolar_names $kit] {
            set outcome [dict get $fit devices $name 25 bipolar]
            if {[dict get $outcome value] eq "not modelled"} {
                continue
            }
            dict for {geometry error} [dict get $outcome heldout] {
                lappend errors $kit:$name:[dict get $asaro::fit::bipolar_coefficient name]:$geometry $error
            }
        }
        foreach {key error} $errors {
            set missed [expr {abs($error) > 15.0}]
            if {$missed && $key ni $listed} {
                lappend misses [format "%s %+.1f%%" $key $error]
            }
            if {!$missed && $key in $listed} {
                lappend mended $key
            }
        }
    }
    puts "matching-7.1: held-out errors at 25 C, predicted less measured over measured\n[join $lines \n]"
    if {[llength $misses] > 0 || [llength $mended] > 0} {
        return "held-out misses: [join $misses {, }]; listed but met: [join $mended {, }]"
    }
    return ok
} -result ok

# The 1/area fault of sign-off applied to a copy of the library: the propagated
# law takes its W and L terms from the model text, so a wrong area law must
# still show in the held-out errors of A_beta on SG13G2, and not only in A_VT
test matching-7.2 {the 1/area fault misses held-out A_beta on both SG13G2 devices} -setup {
    set copy [file join [temporaryDirectory] one_over_area]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root lib] [file join $root results] $copy
    exec patch -p1 -s -d $copy -i [file join $root tests faults fit_one_over_area.patch]
} -body {
    set script {
        lappend auto_path [file join [lindex $argv 0] lib]
        package require asaro
        set fit [asaro::fit::from_tables sg13g2 [file join [lindex $argv 0] results matching] 25]
        foreach polarity {nmos pmos} {
            set worst 0.0
            dict for {geometry error} [dict get $fit devices $polarity 25 current_factor law heldout] {
                set worst [expr {max($worst, abs($error))}]
            }
            puts -nonewline "[expr {$worst > 15.0}] "
        }
    }
    set path [file join $copy check.tcl]
    set channel [open $path w]
    puts $channel $script
    close $channel
    string trim [exec [info nameofexecutable] $path $copy]
} -cleanup {
    file delete -force $copy
} -result {1 1}

cleanupTests
