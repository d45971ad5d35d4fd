package require tcltest 2.5
namespace import ::tcltest::*
package require asaro

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set results [file join $root results matching]

# Offset model

test sizing-1.1 {the offset model against a hand calculation without current-factor terms} -body {
    # sqrt(8.067^2/60.48 + (15/20)^2 4.814^2/40) = 1.18402 mV
    format %.4f [asaro::sizing::offset_sigma [list [expr {8.067 / sqrt(60.48)}] ""] \
        [list [expr {4.814 / sqrt(40)}] ""] 20 15]
} -result 1.1840

test sizing-1.2 {the offset model against a hand calculation with current-factor terms} -body {
    # VT part 3.061^2/20 + (12/22)^2 5.371^2/30, beta part (10/22)^2 (0.735^2/20 + 0.907^2/30)
    format %.4f [asaro::sizing::offset_sigma [list [expr {3.061 / sqrt(20)}] [expr {0.735 / sqrt(20)}]] \
        [list [expr {5.371 / sqrt(30)}] [expr {0.907 / sqrt(30)}]] 22 12]
} -result 0.8751

test sizing-1.3 {a coefficient read as not modelled adds no term, and each device keeps its kit's law} -body {
    set coefficients [asaro::sizing::coefficients [file join $results sky130.csv] sky130]
    list [asaro::sizing::coefficient $coefficients nmos A_beta 27] \
        [dict get [asaro::sizing::coefficient $coefficients pmos A_VT 27] form] \
        [dict get [asaro::sizing::coefficient $coefficients nmos A_VT 27] form]
} -result {{} area factor}

test sizing-1.4 {the law of the fitted temperature nearest to the corner, an unresolved term at its bound} -body {
    set coefficients [asaro::sizing::coefficients [file join $cases coefficients_two_temperatures.csv] sky130]
    list [dict get [asaro::sizing::coefficient $coefficients nmos A_VT -40] coefficients] \
        [dict get [asaro::sizing::coefficient $coefficients nmos A_VT 125] coefficients] \
        [asaro::sizing::coefficient $coefficients nmos A_beta 27] \
        [dict get [asaro::sizing::coefficient $coefficients nmos A_beta 125] coefficients]
} -result {{area 4.0} {area 5.0} {} {area 1.5 width 0.3 length 0.2}}

# By hand, the nfet's factor (0.064/l + 0.992)(0.245/w + 0.965)(0.056/(w l) + 0.999)
# over its limit 0.95632: 1.09075 for a 5 x 2 um finger and 1.04683 for 20 x 2 um.
# With A = 4 mV um the mirror of four 5 x 2 um fingers gives 4 x 1.09075/sqrt(40)
# = 0.68985 mV drawn one instance a finger, and 4 x 1.04683/sqrt(40) = 0.66207 mV
# as one instance.
test sizing-1.5 {the mirror's sigma by the factor form, one instance a finger and one instance, by hand} -body {
    set law [dict create form factor edges {} coefficients {area 4.0} \
        factor [list asaro::fit::factor [asaro::fit::scan sky130 nmos] threshold]]
    set coefficients [dict create nmos [dict create A_VT [dict create 25 $law] A_beta {25 {}}]]
    list [lmap value [asaro::sizing::device_sigmas $coefficients nmos {5 2 4} 27] {
            expr {$value eq "" ? "none" : [format %.5f $value]}}] \
        [format %.5f [asaro::fit::law_sigma $law 20 2]]
} -result {{0.68985 none} 0.66207}

# Coefficient tables that must fail

test sizing-2.1 {a missing coefficient table fails} -body {
    asaro::sizing::coefficients [file join $cases no_such_table.csv] sky130
} -returnCodes error -match glob -result {size: coefficient table: cannot read */no_such_table.csv: run make fit first}

test sizing-2.2 {a garbled coefficient value fails} -body {
    asaro::sizing::coefficients [file join $cases coefficients_garbled.csv] sky130
} -returnCodes error -match glob -result {size: line 5 of coefficient table * has value 'eight'}

test sizing-2.3 {a table without the pmos coefficients fails} -body {
    asaro::sizing::coefficients [file join $cases coefficients_no_pmos.csv] sky130
} -returnCodes error -match glob -result {size: coefficient table * has no A_VT of sky130_fd_pr__pfet_01v8}

test sizing-2.4 {the other kit's table fails} -body {
    asaro::sizing::coefficients [file join $results sg13g2.csv] sky130
} -returnCodes error -match glob -result {size: coefficient table * holds kit 'sg13g2', not sky130}

test sizing-2.6 {a table without the law's columns fails} -body {
    asaro::sizing::coefficients [file join $cases coefficients_no_law.csv] sky130
} -returnCodes error -match glob -result {size: coefficient table * has no column law}

test sizing-2.7 {a garbled term of the law fails} -body {
    asaro::sizing::coefficients [file join $cases coefficients_law_garbled.csv] sky130
} -returnCodes error -match glob -result {size: line 5 of coefficient table * has law_b_w 'not resolved' with upper bound 'wide'}

test sizing-2.5 {an unknown kit fails with its name} -body {
    asaro::sizing::coefficients [file join $results sky130.csv] nokit
} -returnCodes error -result {unknown kit 'nokit': the kit table knows sg13g2, sky130}

# Worst corner and margins

test sizing-3.1 {the worst bottom of the range is the greatest, in both orders} -body {
    list [asaro::sizing::worst {fs_hot 0.26 sf_cold 0.21} max] \
        [asaro::sizing::worst {sf_cold 0.21 fs_hot 0.26} max]
} -result {{fs_hot 0.26} {fs_hot 0.26}}

test sizing-3.2 {the worst top of the range is the least, in both orders} -body {
    list [asaro::sizing::worst {ss_cold 1.02 ff_hot 1.21} min] \
        [asaro::sizing::worst {ff_hot 1.21 ss_cold 1.02} min]
} -result {{ss_cold 1.02} {ss_cold 1.02}}

test sizing-3.3 {no corner to pick from fails} -body {
    asaro::sizing::worst {} max
} -returnCodes error -result {size: no corner to pick a worst from}

test sizing-3.4 {the tail keeps 90 percent of its current: ln(10) UT in weak inversion, 0.68 x 2/(gm/ID) in strong} -body {
    # UT at 27 C is 25.87 mV, so ln(10) UT is 59.57 mV; 1.36/10 is 136 mV
    list [format %.4f [asaro::sizing::saturation 10 27]] [format %.4f [asaro::sizing::saturation 30 27]]
} -result {0.1360 0.0596}

test sizing-3.6 {a binding row needs 10 percent, just past it fails} -body {
    list [expr {[asaro::sizing::slack {delay 0.1001 area 0.5}] >= 0}] \
        [expr {[asaro::sizing::slack {delay 0.0999 area 0.5}] >= 0}] \
        [lindex [asaro::sizing::tightest {area 0.5 delay 0.0999}] 0] [lindex [asaro::sizing::tightest {delay 0.0999 area 0.5}] 0]
} -result {1 0 delay delay}

test sizing-3.7 {the top of the range at VDD - 10 percent must only hold} -body {
    list [expr {[asaro::sizing::slack {common_mode_high_low_supply 0.0001}] >= 0}] \
        [expr {[asaro::sizing::slack {common_mode_high_low_supply -0.0001}] >= 0}]
} -result {1 0}

test sizing-3.8 {margins point the right way for upper and lower limits} -setup {
    set context {limit {common_mode_high 0.9 common_mode_low 0.3 delay 5.0}}
} -body {
    list [format %.3f [asaro::sizing::margin $context common_mode_high 0.99]] \
        [format %.3f [asaro::sizing::margin $context common_mode_low 0.27]] \
        [format %.3f [asaro::sizing::margin $context delay 5.5]]
} -result {0.100 0.100 -0.100}

test sizing-3.5 {the ramp time against closed forms} -body {
    # charge I0 t alone when tau is tiny; I0 (t - tau) for the fading case at large t
    list [format %.4g [asaro::sizing::ramp_time 1e-7 1e-12 1e-13 -1]] \
        [format %.4g [asaro::sizing::ramp_time 1e-7 1e-7 1e-12 -1]] \
        [format %.4g [asaro::sizing::ramp_time 1e-7 1e-7 [expr {1e-7 * 1e-7 * (exp(2) - 3)}] 1]]
} -result {1e-06 1.01e-05 2e-07}

# Against simulation. These need the gm/ID tables (make gmid-sky130), the
# schematic netlist (make netlist) and the committed 400-sample run.

source [file join $root layout footprint.tcl]
set design_sizes [file join $root designs threshold_comparator sky130 sizes.tcl]

# The sizing context of a kit from the committed coefficients and the gm/ID
# tables, built once for each kit and set of sizing settings, because a build
# reads every table and simulates the leakage of MN4
proc sizing_context {kit} {
    global root sizing_contexts
    set key [list $kit $asaro::sizing::settings $asaro::sizing::kit_settings]
    if {![info exists sizing_contexts($key)]} {
        set sizing_contexts($key) [asaro::sizing::context $kit [file join $root results matching $kit.csv] \
            [file join $root build gmid]]
    }
    return $sizing_contexts($key)
}

proc committed_prediction {{kit sky130}} {
    global root
    set sizes [file join $root designs threshold_comparator $kit sizes.tcl]
    set context [sizing_context $kit]
    set candidate [asaro::sizing::candidate [asaro::sizes::read $sizes $kit]]
    return [list $context [asaro::sizing::predict $context $candidate]]
}

# SKY130 is held at tt and at its worst corner, ff and -40 C; SG13G2 at tt
foreach {kit held} {sky130 {tt ff_cold} sg13g2 {tt}} {
    test sizing-4.1-$kit "$kit: the predicted offset at [join $held { and }] lies within 25 percent of the 400-sample run on the extracted layout" -body {
        lassign [committed_prediction $kit] context predicted
        set sizes [file join $root designs threshold_comparator $kit sizes.tcl]
        set table [asaro::mc400::read [file join $root results mc400 $kit.csv] $sizes]
        set report {}
        set verdict {}
        foreach corner [dict get $context monte_carlo] {
            lassign [asaro::mc400::row_sigma $table extracted $corner] measured
            set error [expr {([dict get $predicted offset $corner] - $measured) / $measured}]
            lappend report [format "%s %.3f/%.3f mV (%+.1f%%)" $corner [dict get $predicted offset $corner] $measured [expr {100 * $error}]]
            if {$corner in $held} {
                lappend verdict [expr {abs($error) <= 0.25 ? "within" : "outside"}]
            }
        }
        puts "    $kit predicted/measured offset sigma: [join $report {, }]"
        set verdict
    } -result [lrepeat [llength $held] within]
}

test sizing-4.2 {a 400-sample run on other sizes than the committed ones fails} -body {
    asaro::mc400::read [file join $cases mc400_feasibility_sizes.csv] $design_sizes
} -returnCodes error -match glob -result {*sizes*}

# Model misses that signoff/pending lists as asaro:sizing:FIGURE:KIT:PART
proc listed_misses {figure} {
    global root
    set channel [open [file join $root signoff pending] r]
    set listed {}
    foreach line [split [read $channel] \n] {
        if {[regexp "^asaro:sizing:$figure:(\\S+)" $line -> key]} {
            lappend listed $key
        }
    }
    close $channel
    return $listed
}

# Each kit at the corner and common mode of its worst extracted delay. An edge
# outside 25 percent passes only where signoff/pending lists it, and a listed
# edge that is within fails, so that its row is removed.
foreach {kit corner_name common_mode} {sky130 ss_cold 0.9 sg13g2 fs_hot 0.6} {
    test sizing-4.3-$kit "$kit: the predicted delay against the schematic bench at $corner_name and $common_mode V of common mode" -body {
        lassign [committed_prediction $kit] context predicted
        set corner [asaro::limits::corner [dict get $context limits] $corner_name]
        set sizes [file join $root designs threshold_comparator $kit sizes.tcl]
        set candidate [asaro::sizing::candidate [asaro::sizes::read $sizes $kit]]
        lassign [asaro::sizing::delay \
            [asaro::sizing::pair_figures $context [dict get $candidate pair] $corner_name] \
            [asaro::sizing::mirror_figures $context [dict get $candidate mirror] $corner_name] \
            [asaro::sizing::unit_figures $context [dict get $candidate unit] $corner_name] \
            [asaro::sizing::inverter_figures $context [dict get $candidate inverter] $corner_name] \
            [dict get $corner vdd] [dict get $corner temp] $common_mode] rise fall
        set bench [asaro::sizing::bench $kit delay $corner_name [list vcm $common_mode] \
            [file join $root build runs sizing $kit delay_$corner_name]]
        lassign [dict get $bench tpd_us] bench_rise bench_fall
        set errors [list [expr {$rise * 1e6 / $bench_rise - 1}] [expr {$fall * 1e6 / $bench_fall - 1}]]
        puts [format "    %s delay rise %.2f/%.2f us, fall %.2f/%.2f us (model/bench)" $kit \
            [expr {$rise * 1e6}] $bench_rise [expr {$fall * 1e6}] $bench_fall]
        set listed [listed_misses delay]
        set wrong {}
        foreach edge {rise fall} error $errors {
            set missed [expr {abs($error) > 0.25}]
            if {$missed && "$kit:$edge" ni $listed} {
                lappend wrong "$edge outside 25 percent and not listed"
            } elseif {!$missed && "$kit:$edge" in $listed} {
                lappend wrong "$edge within 25 percent but listed"
            }
        }
        set wrong
    } -result {}
}

# The ends of the range at each kit's binding corners: on SKY130 those of the
# prediction, on SG13G2 those of sign-off's worst extracted figures. An end past
# its tolerance passes only where signoff/pending lists it as
# asaro:sizing:range:KIT:END.

foreach {kit low_corner high_corner} {sky130 fs_hot sf_cold sg13g2 sf_hot ss_cold} {
    test sizing-4.4-$kit "$kit: the predicted range against the common-mode bench at $low_corner and $high_corner" -body {
        lassign [committed_prediction $kit] context predicted
        set low [asaro::sizing::bench $kit common_mode $low_corner {} \
            [file join $root build runs sizing $kit common_mode_$low_corner]]
        set high [asaro::sizing::bench $kit common_mode $high_corner {} \
            [file join $root build runs sizing $kit common_mode_$high_corner]]
        set bottom [dict get $predicted low $low_corner]
        set top [dict get $predicted high $high_corner]
        puts [format "    %s bottom %.3f/%s V at %s, top %.3f/%s V at %s (model/bench)" $kit \
            $bottom [dict get $low vcm_min_v] $low_corner $top [dict get $high vcm_max_v] $high_corner]
        set listed [listed_misses range]
        set wrong {}
        foreach end {bottom top} error [list [expr {$bottom - [dict get $low vcm_min_v]}] \
                [expr {$top - [dict get $high vcm_max_v]}]] tolerance {0.05 0.1} {
            set missed [expr {abs($error) > $tolerance}]
            if {$missed && "$kit:$end" ni $listed} {
                lappend wrong "$end off by more than $tolerance V and not listed"
            } elseif {!$missed && "$kit:$end" in $listed} {
                lappend wrong "$end within $tolerance V but listed"
            }
        }
        set wrong
    } -result {}
}

test sizing-4.5 {an area row just below the smallest footprint that meets the target is reported, naming the area} -setup {
    set saved $asaro::sizing::settings
    dict set asaro::sizing::settings pair_widths {10.5 16}
    dict set asaro::sizing::settings pair_lengths {0.18}
    dict set asaro::sizing::settings mirror_lengths {2}
    dict set asaro::sizing::settings mirror_widths {5}
    dict set asaro::sizing::settings unit_sizes {{4 4}}
    set context [sizing_context sky130]
} -body {
    set search [asaro::sizing::search $context 1.6]
    lassign [asaro::sizing::choose [dict get $search passed]] chosen
    # the area row at which the chosen footprint keeps exactly 10 percent, less 0.1 percent
    dict set context limit area [expr {[dict get $chosen area] / 0.9 * 0.999}]
    set again [asaro::sizing::search $context 1.6]
    list [llength [dict get $again passed]] [lindex [asaro::sizing::tightest [dict get $again nearest margins]] 0]
} -cleanup {
    set asaro::sizing::settings $saved
} -result {0 area}

# Leakage of MN4 against ML at the hot fast corner

test sizing-5.1 {the leakage holds at 20 percent of the pull-up, and just past it fails} -body {
    list [asaro::sizing::leakage_holds 19.99e-9 100e-9] [asaro::sizing::leakage_holds 20.01e-9 100e-9] \
        [asaro::sizing::leakage_holds 20.01e-9 100.1e-9] [asaro::sizing::leakage_holds 20e-9 99.9e-9]
} -result {1 0 1 0}

proc sg13g2_context {} {
    sizing_context sg13g2
}

test sizing-5.2 {the inverters are tried in order and the first whose MN4 holds is taken} -body {
    set leakage [dict get [sg13g2_context] leakage]
    list [dict get $leakage corner] [lmap record [dict get $leakage tried] {
            list [dict get $record inverter MN4] \
                [asaro::sizing::leakage_holds [dict get $record leak] [dict get $record pullup]]
        }] [dict get $leakage inverter MN4]
} -result {ff_hot {{{0.3 0.5} 0} {{0.3 1} 0} {{0.3 2} 1}} {0.3 2}}

test sizing-5.3 {a list whose inverters all leak too much fails, naming the last} -setup {
    set saved $asaro::sizing::kit_settings
    dict set asaro::sizing::kit_settings sg13g2 inverters {{MN4 {0.3 0.5} MP4 {0.6 0.5}}}
} -body {
    sg13g2_context
} -cleanup {
    set asaro::sizing::kit_settings $saved
} -returnCodes error -match glob -result {size: no inverter of the grid holds the leakage of MN4 at ff_hot to 20 percent of ML: the last, MN4 0.3/0.5 um, leaks * nA against 100 nA}

# The leakage deck against the gm/ID table at one point: the shifted off-state
# current of the chosen MN4 at ff and 125 C with the drain at half the supply,
# where the table holds it. The constraint itself takes the deck at the supply.
test sizing-5.4 {the leakage deck at half the supply against the gm/ID table within 5 percent} -body {
    set context [sg13g2_context]
    set mn4 [dict get $context leakage inverter MN4]
    set corner [asaro::limits::corner [dict get $context limits] ff_hot]
    set record [asaro::sizing::leakage $context $mn4 $corner 0.6]
    set table [asaro::gmid::current [dict get $context table] nmos ff_hot {*}$mn4 [dict get $record shift]]
    set error [expr {[dict get $record leak] / $table - 1}]
    set full [dict get $context leakage leak]
    puts [format "    MN4 %s um leaks %.3f nA by its deck and %.3f nA by the table at 0.6 V (%+.1f%%), %.3f nA at 1.2 V" \
        [join $mn4 /] [expr {[dict get $record leak] * 1e9}] [expr {$table * 1e9}] [expr {100 * $error}] [expr {$full * 1e9}]]
    list [expr {abs($error) <= 0.05}] [expr {$full > [dict get $record leak]}]
} -result {1 1}

# The mirror diode's saturation and the offset target

test sizing-6.1 {a mirror diode at 3 UT of VGS is kept, and just below it dropped, at two temperatures} -body {
    # UT is 25.865 mV at 27 C and 34.309 mV at 125 C, so 3 UT is 77.60 and 102.93 mV
    list [asaro::sizing::mirror_saturated 0.0776 27] [asaro::sizing::mirror_saturated 0.0775 27] \
        [asaro::sizing::mirror_saturated 0.1030 125] [asaro::sizing::mirror_saturated 0.1029 125]
} -result {1 0 1 0}

test sizing-6.2 {by default the target is the stretch row's where a sizing of the grid meets it} -body {
    set aimed [asaro::sizing::aimed_search [sg13g2_context] ""]
    list [dict get $aimed aim] [dict get $aimed target] [expr {[llength [dict get $aimed search passed]] > 0}]
} -result {stretch 0.8 1}

test sizing-6.3 {where no sizing meets the stretch row the target falls back to the binding row's} -setup {
    set saved $asaro::sizing::settings
    dict set asaro::sizing::settings pair_widths {16}
    dict set asaro::sizing::settings pair_lengths {0.18}
    dict set asaro::sizing::settings pair_fingers {24}
    dict set asaro::sizing::settings mirror_lengths {2}
    dict set asaro::sizing::settings mirror_widths {5}
    dict set asaro::sizing::settings mirror_fingers {4}
    dict set asaro::sizing::settings unit_sizes {{4 4}}
    set context [sizing_context sky130]
} -body {
    set aimed [asaro::sizing::aimed_search $context ""]
    list [dict get $aimed aim] [dict get $aimed stretch_target] [dict get $aimed target] \
        [llength [dict get $aimed search passed]]
} -cleanup {
    set asaro::sizing::settings $saved
} -result {binding 0.8 1.6 1}

test sizing-6.4 {the search drops the mirrors whose diode sits below 3 UT at some corner and keeps the others} -setup {
    set saved $asaro::sizing::kit_settings
    # by the SG13G2 tables at ff and 125 C the diodes of 1/3, 3/3 and 3/10 um sit at
    # 0.85, 0.29 and 0.75 times 3 UT, and of 1/10 um at 1.44 times
    dict set asaro::sizing::kit_settings sg13g2 mirror_widths {1 3}
    dict set asaro::sizing::kit_settings sg13g2 mirror_lengths {3 10}
    dict set asaro::sizing::kit_settings sg13g2 mirror_fingers {2}
    dict set asaro::sizing::kit_settings sg13g2 pair_widths {10}
    dict set asaro::sizing::kit_settings sg13g2 pair_lengths {0.75}
    dict set asaro::sizing::kit_settings sg13g2 pair_fingers {16}
} -body {
    set search [asaro::sizing::search [sg13g2_context] 2.0]
    list [dict get $search unsaturated] [dict get $search considered] \
        [lsort -unique [lmap candidate [dict get $search passed] {dict get $candidate mirror}]]
} -cleanup {
    set asaro::sizing::kit_settings $saved
} -result {3 1 {{1 10 2}}}

test sizing-7.1 {the report's hot-corner section: the committed run on its sizes, none on other sizes, none for SKY130} -body {
    set context [sg13g2_context]
    set committed [asaro::sizing::hot_text sg13g2 [file join $root designs threshold_comparator sg13g2 sizes.tcl] $context]
    set other [asaro::sizing::hot_text sg13g2 [file join $cases mc400_sizes.tcl] $context]
    list [regexp {over 400 samples} [join $committed]] [regexp {has not run on these sizes yet} [join $other]] \
        [asaro::sizing::hot_text sky130 [file join $root designs threshold_comparator sky130 sizes.tcl] $context]
} -result {1 1 {}}

# Instances of a netlist

test sizing-8.1 {SPICE numbers with and without their scale, and text that is none} -body {
    lmap text {10u 0.75 1.1252k 3MEG 2e-6 ten 10um ""} {
        set value [asaro::sizing::spice_number $text]
        if {$value eq ""} {
            set value none
        } else {
            format %.6g $value
        }
    }
} -result {1e-05 0.75 1125.2 3e+06 2e-06 none none none}

test sizing-8.2 {the sides of an extracted netlist by their nets, drain and source in either order} -body {
    asaro::sizing::netlist_sides sg13g2 [file join $cases netlist_sg13g2_extracted.spice]
} -result {MP1 {{10.0 0.75 1} {10.0 0.75 1}} MP2 {{10.0 0.75 1} {10.0 0.75 1}} MN1 {{2.0 10.0 1} {2.0 10.0 1}} MN2 {{2.0 10.0 1} {2.0 10.0 1}}}

test sizing-8.3 {the sides of a SKY130 schematic, sizes in um without a suffix and in fingers} -body {
    asaro::sizing::netlist_sides sky130 [file join $cases netlist_sky130_schematic.spice]
} -result {MP1 {{384.0 0.18 24}} MP2 {{384.0 0.18 24}} MN1 {{20.0 2.0 4}} MN2 {{20.0 2.0 4}}}

test sizing-8.4 {a missing netlist fails} -body {
    asaro::sizing::netlist_sides sg13g2 [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {size: cannot read the netlist */no_such_netlist.spice}

test sizing-8.5 {a width that is no number fails with its line} -body {
    asaro::sizing::netlist_sides sg13g2 [file join $cases netlist_sg13g2_garbled.spice]
} -returnCodes error -match glob -result {size: line 5 of */netlist_sg13g2_garbled.spice has w 'ten', which is no number: *}

test sizing-8.6 {a netlist without the pair side on inn fails, naming it} -body {
    asaro::sizing::netlist_sides sg13g2 [file join $cases netlist_sg13g2_no_pair.spice]
} -returnCodes error -match glob -result {size: * holds no sg13_lv_pmos with its gate on inn and its channel between n1 and tail (MP2)}

test sizing-8.7 {the least width of the kit is read, and just below it, as a size in the wrong unit would be, fails} -body {
    set line "X1 na inp tail tail sg13_lv_pmos w=0.15u l=0.75u"
    list [asaro::sizing::spice_instance sg13g2 $line here] \
        [catch {asaro::sizing::spice_instance sg13g2 [string map {0.15u 0.149u} $line] here} message] $message
} -result {{pmos x1 na inp tail 0.15 0.75 1} 1 {size: here has w '0.149u', 0.149 um, below the least 0.15 um of sg13_lv_pmos: X1 na inp tail tail sg13_lv_pmos w=0.149u l=0.75u}}

test sizing-8.8 {an instance of the kit's device that cannot be read fails: a node short, an open quote, a multiplier} -body {
    lmap line {
        "X1 na inp tail sg13_lv_pmos w=10u l=0.75u"
        "X1 na inp tail tail sg13_lv_pmos w=10u l=0.75u ad='1p"
        "X1 na inp tail tail sg13_lv_pmos w=10u l=0.75u m=2"
        "R1 na inp 1k"
    } {
        catch {asaro::sizing::spice_instance sg13g2 $line here} message
        expr {[string match "size: here *" $message] ? [lindex [split $message :] 1] : $message}
    }
} -result {{ here is an instance of sg13_lv_pmos that cannot be read} { here is an instance of sg13_lv_pmos that cannot be read} { here has m=2, and a multiplied instance cannot be read} {}}

# The law for the instances of a device. By hand from the committed
# sensitivity row of the pmos at 10 x 0.75 um in one finger and 25 C
# (S_beta_W 0.0097735 %/nm, S_beta_L -0.128033 %/nm, area share 0.94376,
# spreads 4 and 2 nm) and A_beta = 0.4557 %um:
# one instance of 160 x 0.75 um in 16 fingers, whose W shift is shared by them,
#   area 0.4557 x 0.94376 / sqrt(120) = 0.03926, L sqrt(2) x 0.128033 x 2 = 0.36213,
#   W sqrt(2) x 0.0097735 x 4 / 16 = 0.00346, together 0.3643 %;
# sixteen instances of 10 x 0.75 um, each with draws of its own,
#   area 0.4557 x 0.94376 / sqrt(7.5) = 0.15704, L 0.36213, W sqrt(2) x 0.0097735 x 4 = 0.05529,
#   sqrt((0.15704^2 + 0.36213^2 + 0.05529^2) / 16) = 0.0996 %.
test sizing-9.1 {the pair's dbeta/beta for one instance in 16 fingers and for sixteen instances, by hand within 1 percent} -body {
    set coefficients [asaro::sizing::coefficients [file join $results sg13g2.csv] sg13g2]
    set law [asaro::sizing::coefficient $coefficients pmos A_beta 25]
    set one [asaro::sizing::instances_sigma $law {{160 0.75 16}}]
    set sixteen [asaro::sizing::instances_sigma $law [lrepeat 16 {10 0.75 1}]]
    list [expr {abs($one / 0.3643 - 1) <= 0.01}] [expr {abs($sixteen / 0.0996 - 1) <= 0.01}] \
        [format %.4f $one] [format %.4f $sixteen]
} -result {1 1 0.3643 0.0996}

test sizing-9.2 {equal instances give law_sigma's figure; unequal ones weigh by W/L, in either order} -body {
    set coefficients [asaro::sizing::coefficients [file join $results sg13g2.csv] sg13g2]
    set law [asaro::sizing::coefficient $coefficients pmos A_VT 25]
    set ten [asaro::fit::law_sigma $law 10 0.75 1 1]
    set five [asaro::fit::law_sigma $law 5 0.75 1 1]
    # shares 2/3 and 1/3 of the current
    set hand [expr {sqrt((2.0 / 3) ** 2 * $ten ** 2 + (1.0 / 3) ** 2 * $five ** 2)}]
    list [format %.6f [expr {[asaro::sizing::instances_sigma $law [lrepeat 4 {10 0.75 1}]]
            - [asaro::fit::law_sigma $law 40 0.75 4 1]}]] \
        [format %.6f [expr {[asaro::sizing::instances_sigma $law {{10 0.75 1} {5 0.75 1}}] - $hand}]] \
        [format %.6f [expr {[asaro::sizing::instances_sigma $law {{5 0.75 1} {10 0.75 1}}] - $hand}]]
} -result {0.000000 0.000000 0.000000}

test sizing-9.3 {sides of unequal instances take the mean variance of the two, in either order} -body {
    set coefficients [asaro::sizing::coefficients [file join $results sg13g2.csv] sg13g2]
    set law [asaro::sizing::coefficient $coefficients pmos A_VT 25]
    set hand [expr {sqrt(([asaro::fit::law_sigma $law 20 0.75 2 1] ** 2 + [asaro::fit::law_sigma $law 10 0.75 1 1] ** 2) / 2)}]
    set one {{10 0.75 1} {10 0.75 1}}
    set other {{10 0.75 1}}
    list [format %.6f [expr {[lindex [asaro::sizing::sides_sigmas $coefficients pmos $one $other 25] 0] - $hand}]] \
        [format %.6f [expr {[lindex [asaro::sizing::sides_sigmas $coefficients pmos $other $one 25] 0] - $hand}]]
} -result {0.000000 0.000000}

test sizing-9.4 {the propagated law in words names its area term and where its W and L terms come from} -body {
    set coefficients [asaro::sizing::coefficients [file join $results sg13g2.csv] sg13g2]
    asaro::sizing::law_text [asaro::sizing::coefficient $coefficients pmos A_beta 25]
} -result {propagated law with A = 0.456 and W and L terms from the kit's own spreads and sensitivities}

test sizing-9.5 {the law check simulates the sensitivities of a whole device off the grid's finger widths, and only those} -body {
    set coefficients [asaro::sizing::coefficients [file join $results sg13g2.csv] sg13g2]
    set before [catch {asaro::fit::law_sigma [asaro::sizing::coefficient $coefficients nmos A_VT 25] 4 10}]
    lassign [asaro::sizing::check_sensitivities sg13g2 $coefficients {{pmos 160 0.75 16} {nmos 4 10 2}} 25] \
        checked simulated
    set sigma [asaro::fit::law_sigma [asaro::sizing::coefficient $checked nmos A_VT 25] 4 10]
    list $before $simulated [expr {$sigma > 0}]
} -result {1 {{nmos 4 10 1}} 1}

# The netlists that sign-off and make mc400 simulate, made by make kits and
# signoff run before the tests. The instances that the sizing assumes must be
# those of the netlists, and its offset theirs.
foreach kit {sg13g2 sky130} {
    test sizing-10.1-$kit "$kit: the extracted layout holds every finger as an instance of its own, as the sizing assumes" -body {
        lassign [committed_prediction $kit] context predicted
        set candidate [asaro::sizing::candidate [asaro::sizes::read \
            [file join $root designs threshold_comparator $kit sizes.tcl] $kit]]
        set read [asaro::sizing::netlist_sides $kit [dict get [asaro::sizing::netlist_paths $kit] extracted]]
        set differences {}
        foreach corner [dict get $context monte_carlo] {
            set sigma [asaro::sizing::sides_offset $context $predicted $read $corner]
            if {abs($sigma / [dict get $predicted offset $corner] - 1) > 1e-9} {
                lappend differences $corner
            }
        }
        list [asaro::sizing::same_sides $read [asaro::sizing::drawn_sides $candidate extracted]] $differences
    } -result {1 {}}

    test sizing-10.2-$kit "$kit: the schematic holds each side as one instance of the whole width in its fingers" -body {
        set candidate [asaro::sizing::candidate [asaro::sizes::read \
            [file join $root designs threshold_comparator $kit sizes.tcl] $kit]]
        set read [asaro::sizing::netlist_sides $kit [dict get [asaro::sizing::netlist_paths $kit] schematic]]
        asaro::sizing::same_sides $read [asaro::sizing::drawn_sides $candidate schematic]
    } -result 1
}

# The report's section on the simulated netlists
proc netlist_section {kit sizes paths} {
    global root
    lassign [committed_prediction $kit] context predicted
    set candidate [asaro::sizing::candidate [asaro::sizes::read \
        [file join $root designs threshold_comparator $kit sizes.tcl] $kit]]
    set result [dict create kit $kit context $context predicted $predicted chosen $candidate]
    join [asaro::sizing::netlist_text $result $sizes $paths]
}

test sizing-10.3 {the report's netlist section: read netlists against the committed run, a missing and a stale netlist, other sizes} -body {
    set sizes [file join $root designs threshold_comparator sg13g2 sizes.tcl]
    set paths [asaro::sizing::netlist_paths sg13g2]
    set read [netlist_section sg13g2 $sizes $paths]
    set missing [netlist_section sg13g2 $sizes [dict replace $paths extracted [file join $cases no_such_netlist.spice]]]
    set stale [netlist_section sg13g2 $sizes [dict replace $paths extracted [file join $cases netlist_sg13g2_extracted.spice]]]
    set other [netlist_section sg13g2 [file join $cases mc400_sizes.tcl] $paths]
    list [regexp {instances were read from .*and .*make mc400 \(mV\)} $read] \
        [regexp {extracted netlist \(.*\) was not there when this report was written, so the prediction takes the layout generator's rule} $missing] \
        [regexp {extracted netlist \(.*\) was made from other sizes} $stale] \
        [regexp {has not run on these sizes yet} $other] [regexp {make mc400 \(mV\)} $other]
} -result {1 1 1 1 0}

cleanupTests
