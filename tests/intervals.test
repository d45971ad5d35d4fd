package require tcltest 2.5
namespace import ::tcltest::*
package require asaro

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set results [file join $root results matching]

proc rows_of {path} {
    lindex [asaro::report::read_csv $path] 1
}

proc rounded {values {digits 5}} {
    lmap value $values {format %.${digits}f $value}
}

# Intervals of the area coefficient

# Points on sigma = 5/sqrt(area) from 51 pairs each: r = 1/sqrt(100) = 0.1, every
# z = law(area)/(sigma r) is 2, so the sampling error is 1/sqrt(3 * 4) = 0.288675
# (5.77 percent of A, r/sqrt(3)) and the half width 1.959964 times that, 0.565793.
test intervals-1.1 {the area coefficient's interval from the sampling error alone, by hand} -body {
    set fit [asaro::fit::area_fit {{4 2.5 51} {16 1.25 51} {64 0.625 51}}]
    list [rounded [list [dict get $fit value] [dict get $fit sampling] [dict get $fit error] \
        [dict get $fit lower] [dict get $fit upper]]] [dict get $fit inflated]
} -result {{5.00000 0.28868 0.28868 4.43421 5.56579} 0}

# With 201 pairs at the middle point, r = 0.05 there, so the z are 2, 4 and 2,
# their squares sum to 24, the sampling error is 1/sqrt(24) = 0.204124 and the
# half width 0.400076
test intervals-1.2 {unequal counts of pairs weight the points by their own sampling error} -body {
    set fit [asaro::fit::area_fit {{4 2.5 51} {16 1.25 201} {64 0.625 51}}]
    rounded [list [dict get $fit value] [dict get $fit error] [dict get $fit lower] [dict get $fit upper]]
} -result {5.00000 0.20412 4.59992 5.40008}

# The points of matching-1.1 from 400 pairs: A = 48/43 = 1.116279, and the
# residuals of x/sigma sum to 1/43 in squares, 18.558 in units of the sampling
# variance r^2 = 1/798. That passes the 5 percent point of chi-square on 2 degrees
# of freedom (5.991), so the residual error sqrt((1/43)/2/2.388889) = 0.069767
# sets the interval, with t = 4.302653: 1.116279 -/+ 0.300185.
test intervals-1.3 {residuals larger than sampling set the interval, with Student's t} -body {
    set fit [asaro::fit::area_fit {{1 1.0 400} {4 0.6 400} {16 0.3 400}}]
    list [rounded [list [dict get $fit value] [dict get $fit sampling] [dict get $fit error] \
        [dict get $fit lower] [dict get $fit upper]]] [format %.3f [dict get $fit scatter]] \
        [dict get $fit inflated]
} -result {{1.11628 0.02290 0.06977 0.81609 1.41646} 9.279 1}

# The 5 percent point of chi-square on 2 degrees of freedom is 5.9915
test intervals-1.4 {the residuals widen an interval only just past the chi-square test} -body {
    set below [asaro::fit::interval_scale 5.990 2]
    set past [asaro::fit::interval_scale 5.993 2]
    list [dict get $below inflated] [format %.4f [dict get $below quantile]] [dict get $below scale] \
        [dict get $past inflated] [format %.4f [dict get $past quantile]] [format %.4f [dict get $past scale]]
} -result {0 1.9600 1.0 1 4.3027 2.9965}

test intervals-1.5 {the chi-square quantile against its tables, and its bad inputs} -body {
    list [format %.4f [asaro::fit::chi_square_quantile 1 0.95]] [format %.4f [asaro::fit::chi_square_quantile 5 0.95]] \
        [format %.4f [asaro::fit::chi_square_quantile 16 0.025]] [format %.4f [asaro::fit::chi_square_quantile 16 0.975]] \
        [catch {asaro::fit::chi_square_quantile 0 0.5}] [catch {asaro::fit::chi_square_quantile 3 1}] \
        [catch {asaro::fit::chi_square_quantile 3 half}]
} -result {3.8415 11.0705 6.9077 28.8454 1 1 1}

test intervals-1.6 {a fit point without its pairs, or with fewer than 2, is refused} -body {
    list [catch {asaro::fit::area_fit {{4 2.5} {16 1.25} {64 0.625}}} message] $message \
        [catch {asaro::fit::area_fit {{4 2.5 51} {16 1.25 1} {64 0.625 51}}} message] $message \
        [catch {asaro::fit::area_fit {{4 2.5 51} {16 1.25 many} {64 0.625 51}}} message] $message
} -result {1 {a fit point is an area, a sigma and its pairs, not '4 2.5'} 1 {a sigma needs at least 2 pairs behind it, not '1'} 1 {a sigma needs at least 2 pairs behind it, not 'many'}}

# Intervals of the law's terms

# Rows {variance x1 x2} exactly on 1 x1 + 1 x2: divided by their variances they are
# (1, 0), (0, 1), (0.5, 0.5) and (2/3, 1/3), so Z'Z = [1.694444 0.472222; 0.472222
# 1.361111] with determinant 2.083333 and an inverse whose diagonal is 0.653333
# and 0.813333. At 201 pairs a variance has the relative error sqrt(2/200) = 0.1,
# so the errors are 0.1 sqrt(0.653333) = 0.080829 and 0.090185, and the half
# widths 1.959964 times those, 0.158422 and 0.176759.
test intervals-2.1 {the law's interval from the sampling error alone, by hand} -body {
    set fit [asaro::fit::regress_terms {{1 1 0} {1 0 1} {2 1 1} {3 2 1}} {201 201 201 201}]
    list [rounded [dict get $fit values]] [rounded [dict get $fit errors]] [rounded [dict get $fit lower]] \
        [rounded [dict get $fit upper]] [dict get $fit inflated] [dict get $fit resolved]
} -result {{1.00000 1.00000} {0.08083 0.09018} {0.84158 0.82324} {1.15842 1.17676} 0 {1 1}}

# Sigmas drawn exactly from A = 5 mV um and B_L = 0.5 mV um with no width term:
# the width term's square comes out zero, its interval includes zero, and the
# table reads it "not resolved" with a lower bound of 0 and an upper one above it
test intervals-2.2 {an edge term whose interval includes zero reads not resolved, from 0 up} -body {
    set scan {threshold modelled geometry modelled constant_threshold "" terms {
        {class geometry amplitude 1 parameter w} {class geometry amplitude 1 parameter l}}}
    set rows {}
    foreach group {fit edge} {
        foreach geometry [dict get $asaro::fit::groups $group] {
            lassign $geometry w l
            lappend rows [dict create group $group geometry $geometry pairs 400 \
                sigma_dvt_mv [expr {sqrt(25.0 / ($w * $l) + 0.25 / $l ** 2)}]]
        }
    }
    set law [asaro::fit::judge_law $scan threshold sigma_dvt_mv $rows additive]
    set width [dict get $law terms width]
    set cells [asaro::fit::law_cells $law]
    list [rounded [list [dict get $law terms area value] [dict get $law terms length value]] 4] \
        [dict get $width resolved] [dict get $width lower] [expr {[dict get $width upper] > 0}] \
        [lrange $cells 4 5] [expr {[lindex $cells 6] > 0}] [dict get $law inflated]
} -result {{5.0000 0.5000} 0 0.0 1 {{not resolved} 0} 1 0}

# The committed tables

test intervals-3.1 {every coefficient of the committed tables lies inside its own bounds} -body {
    set problems {}
    foreach kit {sky130 sg13g2} {
        foreach table [list $kit.csv ${kit}_bipolar.csv] {
            foreach row [rows_of [file join $results $table]] {
                if {[dict get $row value] eq "not modelled"} {
                    continue
                }
                set where "[dict get $row device] [dict get $row coefficient] [dict get $row temperature_c] C"
                if {!([dict get $row value_lower] < [dict get $row value] &&
                      [dict get $row value] < [dict get $row value_upper])} {
                    lappend problems "$where: [dict get $row value] outside its bounds"
                }
                foreach column {law_a law_b_w law_b_l} {
                    if {![dict exists $row $column]} {
                        continue
                    }
                    set value [dict get $row $column]
                    if {$value in {"not modelled" propagated}} {
                        continue
                    }
                    if {$value eq "not resolved"} {
                        set value 0
                    }
                    if {!([dict get $row ${column}_lower] <= $value && $value <= [dict get $row ${column}_upper])} {
                        lappend problems "$where: $column outside its bounds"
                    }
                }
            }
        }
    }
    set problems
} -result {}

# SG13G2's nmos A_VT at 25 C was fitted on six geometries of 400 pairs whose
# sigmas lie near the law, so every z = law(area)/(sigma r) is near 1/(A r): the
# sampling error is about A r/sqrt(6), with r = 1/sqrt(798), and the scatter
# (1.87) stays under the 5 percent point of chi-square on 5 degrees of freedom
# (2.21), so the half width is 1.96 times that
test intervals-3.2 {one committed interval against a hand estimate from the sample count} -body {
    set row [lindex [asaro::report::select [rows_of [file join $results sg13g2.csv]] \
        device sg13_lv_nmos coefficient A_VT temperature_c 25] 0]
    set value [dict get $row value]
    set estimate [expr {1.959964 * $value / sqrt(798.0) / sqrt(6.0)}]
    set half [expr {([dict get $row value_upper] - [dict get $row value_lower]) / 2.0}]
    list [expr {abs($half / $estimate - 1.0) < 0.05}] [format %.3f $half] [format %.3f $estimate]
} -result {1 0.152 0.152}

# The plain area law at 8 x 0.18 um on SG13G2's nmos at 25 C, by hand from the two tables
test intervals-3.3 {one committed area-law error against a hand calculation} -body {
    set row [lindex [asaro::report::select [rows_of [file join $results sg13g2.csv]] \
        device sg13_lv_nmos coefficient A_VT temperature_c 25] 0]
    set sigma [lindex [asaro::report::select [rows_of [file join $results sg13g2_sigmas.csv]] \
        device sg13_lv_nmos w_um 8 l_um 0.18 temperature_c 25] 0]
    set predicted [expr {[dict get $row value] / sqrt(8 * 0.18)}]
    set error [expr {100.0 * ($predicted - [dict get $sigma sigma_dvt_mv]) / [dict get $sigma sigma_dvt_mv]}]
    list [expr {abs($error - [dict get $sigma area_law_dvt_pct]) < 0.1}] [expr {abs($error) > 15}]
} -result {1 1}

# Where the plain area law holds

# 1 x 4 um misses by 15.01 percent, so every range that holds it fails, and the
# smallest that holds is 2 x 2 um with 4 x 4 um; at 14.99 percent 1 x 1 um holds
# with all four geometries at least as wide and as long
test intervals-4.1 {the smallest W and L at which the law holds, in both orders} -body {
    set rows [rows_of [file join $cases validity_steps.csv]]
    set found {}
    foreach order [list $rows [lreverse $rows]] {
        set range [asaro::fit::validity $order]
        lappend found [list [dict get $range w_um] [dict get $range l_um] [dict get $range inside] \
            [dict get $range count]]
    }
    set rows [lmap row $rows {expr {[dict get $row error_pct] == -15.01 ? [dict replace $row error_pct -14.99] : $row}}]
    foreach order [list $rows [lreverse $rows]] {
        set range [asaro::fit::validity $order]
        lappend found [list [dict get $range w_um] [dict get $range l_um] [dict get $range inside]]
    }
    set found
} -result {{2 2 2 5} {2 2 2 5} {1 1 4} {1 1 4}}

# Two ranges of equal area: 1 x 4 um holds with 4 x 4 um, and 4 x 1 um with 4 x 4 um
test intervals-4.2 {of two ranges of equal area the narrower is taken, in both orders} -body {
    set rows {}
    foreach {w l error} {1 1 30 1 4 2 4 1 -2 4 4 1} {
        lappend rows [dict create w_um $w l_um $l error_pct $error]
    }
    list [dict get [asaro::fit::validity $rows] w_um] [dict get [asaro::fit::validity [lreverse $rows]] w_um]
} -result {1 1}

test intervals-4.3 {a range with no passing geometry reads none, never the smallest geometry} -body {
    set range [asaro::fit::validity [rows_of [file join $cases validity_none.csv]]]
    list [dict get $range found] [asaro::fit::validity_cells $range]
} -result {0 {none none 0 3}}

test intervals-4.4 {a missing column, a garbled figure and no geometries are refused} -body {
    list [catch {asaro::fit::validity [rows_of [file join $cases validity_no_error.csv]]} message] $message \
        [catch {asaro::fit::validity [rows_of [file join $cases validity_garbled.csv]]} message] $message \
        [catch {asaro::fit::validity {}} message] $message \
        [catch {asaro::fit::validity {{w_um 0 l_um 1 error_pct 1}}} message] $message
} -result {1 {geometry 1 has no column error_pct} 1 {geometry 2 has error_pct '3.1%', not a number} 1 {no geometries to find the validity range in} 1 {geometry 1 has w_um '0', not a positive number}}

# The second method: refits at other seeds

# Three fits of 1, 2 and 3 with a sampling error of 0.5 each spread by 1, twice the error
test intervals-5.1 {a comparison row against a hand calculation} -body {
    set row [asaro::refit::row nmos A_VT A {{1 0.5 0.5 1} {2 0.5 0.6 1} {3 0.5 0.7 1}}]
    list [dict get $row mean] [dict get $row spread] [dict get $row ratio] [format %.4f [dict get $row reported]] \
        [dict get $row resolved]
} -result {2.0 1.0 2.0 0.6055 1}

# Ratios of 1.2 and 0.8 from five fits each pool to sqrt((4 1.44 + 4 0.64)/8) = 1.0198
# over 8 degrees of freedom, whose band is sqrt(2.1797/8) = 0.522 to sqrt(17.5345/8) = 1.480
test intervals-5.2 {the pooled ratio and its band against a hand calculation} -body {
    set rows {}
    foreach ratio {1.2 0.8} term {A law_A} {
        foreach device {first second} {
            lappend rows [dict create device $device coefficient A_VT term $term ratio $ratio fits 5 resolved 1]
        }
    }
    lmap pool [asaro::refit::pool $rows] {
        list [dict get $pool pool] [dict get $pool freedom] [format %.4f [dict get $pool ratio]] \
            [format %.3f [dict get $pool low]] [format %.3f [dict get $pool high]] [dict get $pool passes]
    }
} -result {{area_coefficient 8 1.2000 0.522 1.480 1} {law_area_term 8 0.8000 0.522 1.480 1}}

test intervals-5.3 {a refit whose decks would share seeds is refused, and the committed seeds are not} -body {
    list [catch {asaro::refit::check_seeds sg13g2 {1 5}} message] $message \
        [catch {asaro::refit::check_seeds sg13g2 {1 1001 2001 3001 4001}}] \
        [catch {asaro::refit::check_seeds sg13g2 {1}} message] $message \
        [catch {asaro::refit::check_seeds sg13g2 {1 1}} message] $message
} -result {1 {the decks of nmos 4x4 at base seed 1 and of nmos 4x2 at base seed 5 both draw with seed 10809} 0 1 {a refit needs at least 2 seeds, not 1} 1 {the seeds of a refit must differ, not '1 1'}}

test intervals-5.4 {a garbled sigma, a missing column and another kit's rows are refused} -body {
    list [catch {asaro::refit::from_sigmas sg13g2 [file join $cases refit_sigmas_garbled.csv]} message] \
        [string map [list $cases CASES] $message] \
        [catch {asaro::refit::from_sigmas sg13g2 [file join $cases refit_sigmas_no_seed.csv]} message] \
        [string map [list $cases CASES] $message] \
        [catch {asaro::refit::from_sigmas sg13g2 [file join $cases refit_sigmas_other_kit.csv]} message] \
        [string map [list $cases CASES] $message] \
        [catch {asaro::refit::from_sigmas sg13g2 [file join $cases missing.csv]}]
} -result {1 {line 4 of CASES/refit_sigmas_garbled.csv has sigma_dvt_mv '0.9x', not a number} 1 {line 3 of CASES/refit_sigmas_no_seed.csv has no column fit_seed} 1 {line 3 of CASES/refit_sigmas_other_kit.csv holds kit 'sky130', not sg13g2} 1}

# The committed refit of SG13G2 at 25 C, rebuilt from its sigma table with the
# code as it stands: an interval off by a factor of 2 either way takes a pool
# outside its band
test intervals-5.5 {the committed refits agree with the fits' sampling errors, and their table with the code} -body {
    set refits [asaro::refit::from_sigmas sg13g2 [file join $results sg13g2_refit_sigmas.csv]]
    set rows [asaro::refit::compare sg13g2 $refits]
    set pools [asaro::refit::pool $rows]
    set committed [rows_of [file join $results sg13g2_refit_pools.csv]]
    set found {}
    foreach pool $pools line $committed {
        lappend found [dict get $pool pool] [dict get $pool passes] \
            [expr {abs([dict get $pool ratio] - [dict get $line ratio]) < 0.002}]
    }
    foreach factor {2.0 0.5} {
        set scaled [lmap row $rows {dict replace $row ratio [expr {[dict get $row ratio] * $factor}]}]
        lappend found {*}[lmap pool [asaro::refit::pool $scaled] {dict get $pool passes}]
    }
    set found
} -result {area_coefficient 1 1 law_area_term 1 1 0 0 0 0}

cleanupTests
