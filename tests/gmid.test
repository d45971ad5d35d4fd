package require tcltest 2.5
namespace import ::tcltest::*
package require asaro

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [makeDirectory gmid]

# The tt decks of both devices of a kit, run once and shared by the tests below
proc measured {kit} {
    global measurements scratch
    if {![info exists measurements($kit)]} {
        set corner [asaro::limits::corner [asaro::limits::for_kit $kit] tt]
        set measurements($kit) [asaro::gmid::measure $kit [list [list nmos $corner] [list pmos $corner]] \
            [file join $scratch runs $kit]]
    }
    return $measurements($kit)
}

# Rows of one finger's sweep, in VGS order
proc sweep_rows {kit polarity w l} {
    set rows {}
    foreach row [dict get [measured $kit] $polarity] {
        if {[lindex $row 3] == $w && [lindex $row 4] == $l} {
            lappend rows $row
        }
    }
    return [lsort -real -index 5 $rows]
}

# A folder holding case files as the tables of a kit
proc case_tables {name kit nmos pmos} {
    global cases scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach {polarity case} [list nmos $nmos pmos $pmos] {
        if {$case ne ""} {
            file copy [file join $cases $case] [file join $folder ${kit}_$polarity.csv]
        }
    }
    return $folder
}

# The off-state current and, at |VGS| = vgs, the gate capacitance from an AC run at
# 1 MHz, of one nmos finger in a deck of its own at the tt corner
proc single_finger {kit w l vgs} {
    global singles scratch
    if {[info exists singles($kit,$w,$l,$vgs)]} {
        return $singles($kit,$w,$l,$vgs)
    }
    set corner [asaro::limits::corner [asaro::limits::for_kit $kit] tt]
    set device [asaro::kit::device $kit nmos]
    set netlist [asaro::kit::corner_models $kit $corner]
    lappend netlist ".temp [dict get $corner temp]"
    set options [dict get [asaro::kit::get $kit] gmid options]
    if {[llength $options] > 0} {
        lappend netlist ".option [join $options]"
    }
    lappend netlist "vgs g 0 dc 0 ac 1" \
        "x1 d g 0 0 [dict get $device name] [asaro::gmid::size $kit $device $w $l]" \
        "vd d 0 [expr {[dict get $corner vdd] / 2.0}]"
    set control [list "op" "let ioff = -i(vd)" {echo "ioff = $&ioff"} "alter vgs dc = $vgs" \
        "ac lin 1 1e6 1e6" "let cgate = abs(imag(i(vgs))) / (2 * pi * 1e6)" {echo "cgate = $&cgate"}]
    set deck [asaro::ngspice::deck "One $w x $l um nmos finger on $kit at tt" 1 {} $netlist $control]
    set singles($kit,$w,$l,$vgs) [asaro::ngspice::run [file join $scratch single $kit] $deck {ioff cgate} $kit]
    return $singles($kit,$w,$l,$vgs)
}

proc rounded {values} {
    dict map {name value} $values {format %.4g $value}
}

# Model lines of a corner

test gmid-1.1 {an SG13G2 corner takes its process, resistor and capacitor sections} -body {
    asaro::kit::corner_models sg13g2 [asaro::limits::corner [asaro::limits::for_kit sg13g2] ss_cold]
} -result [list \
    ".lib [asaro::kit::pdk_root]/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss" \
    ".lib [asaro::kit::pdk_root]/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs" \
    ".lib [asaro::kit::pdk_root]/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs"]

test gmid-1.2 {a SKY130 corner composes its process with low resistors and capacitors} -body {
    set lines [asaro::kit::corner_models sky130 [asaro::limits::corner [asaro::limits::for_kit sky130] ff_hot]]
    lmap line $lines {
        if {![regexp {(parameters_(fet|res|cap)_\w+|res_\w+__cap_\w+)\.spice$} $line -> name]} continue
        set name
    }
} -result {parameters_fet_ff parameters_res_low parameters_cap_low res_low__cap_low res_low__cap_low__lin}

test gmid-1.3 {a SKY130 corner with no model file for its mix names the missing path} -body {
    asaro::kit::corner_models sky130 {name mixed process tt temp 27 vdd 1.8 res high}
} -returnCodes error -match glob \
    -result "kit 'sky130' is incomplete: missing */sky130A/libs.tech/combined/rescap/res_high__cap_typical.spice"

test gmid-1.4 {a corner word the kit does not know is refused} -body {
    asaro::kit::corner_models sg13g2 {name odd process tt temp 27 vdd 1.2 cap nom}
} -returnCodes error -result {corner odd on sg13g2: cap 'nom' is not one of wcs, bcs}

# Interpolation on a written table. At tt the nmos rows hold 1e-12, 1e-10, 1e-8
# and 1e-6 A/um at VGS 0, 0.2, 0.4 and 0.6 V, so 2 nA in 2 um lies halfway
# between the second and third rows in log(id).

test gmid-2.1 {an operating point is interpolated in log(id)} -body {
    set table [asaro::gmid::load sky130 [case_tables written sky130 gmid_sky130_nmos.csv gmid_sky130_pmos.csv]]
    rounded [asaro::gmid::point $table nmos tt 2 0.5 2e-9]
} -result {vgs 0.3 gm_id 22.5 gds_id 0.65 cgg_w 1.6e-15 cdd_w 6.5e-16 cj_w 5.2e-16 id_w 1e-09}

test gmid-2.2 {current and off-state current follow the sweep} -body {
    set table [asaro::gmid::load sky130 [case_tables written sky130 gmid_sky130_nmos.csv gmid_sky130_pmos.csv]]
    list [format %.4g [asaro::gmid::current $table nmos tt 2 0.5 0.1]] \
        [format %.4g [asaro::gmid::off $table nmos tt 2 0.5]]
} -result {2e-11 2e-12}

test gmid-2.3 {a size within 1 nm of a tabled one is that one} -body {
    set table [asaro::gmid::load sky130 [case_tables written sky130 gmid_sky130_nmos.csv gmid_sky130_pmos.csv]]
    format %.4g [dict get [asaro::gmid::point $table nmos tt 2.0004 0.4996 2e-9] vgs]
} -result 0.3

test gmid-2.4 {a current just past the end of the sweep fails} -body {
    set table [asaro::gmid::load sky130 [case_tables written sky130 gmid_sky130_nmos.csv gmid_sky130_pmos.csv]]
    asaro::gmid::point $table nmos tt 2 0.5 2.02e-6
} -returnCodes error \
    -result {2.02e-06 A is outside the swept current of nmos 2 x 0.5 um at corner tt (2e-12 to 2e-06 A)}

test gmid-2.5 {a width or length not in the table fails} -body {
    set table [asaro::gmid::load sky130 [case_tables written sky130 gmid_sky130_nmos.csv gmid_sky130_pmos.csv]]
    list [catch {asaro::gmid::point $table nmos tt 1.5 0.5 1e-9} width] $width \
        [catch {asaro::gmid::off $table nmos tt 2 0.55} length] $length
} -result [list 1 {the sky130 nmos gm/ID table has no finger of W 1.5 um and L 0.5 um: it holds W 2 and L 0.5 um} \
    1 {the sky130 nmos gm/ID table has no finger of W 2 um and L 0.55 um: it holds W 2 and L 0.5 um}]

# The pmos rows fall from 2e-12 to 1e-12 A/um before they rise, as under GIDL
test gmid-2.6 {an operating point is looked up above the minimum current only} -body {
    set table [asaro::gmid::load sky130 [case_tables written sky130 gmid_sky130_nmos.csv gmid_sky130_pmos.csv]]
    list [rounded [asaro::gmid::point $table pmos tt 2 0.5 2e-11]] \
        [format %.4g [asaro::gmid::off $table pmos tt 2 0.5]] \
        [catch {asaro::gmid::point $table pmos tt 2 0.5 1e-12} message] $message
} -result {{vgs 0.3 gm_id 25 gds_id 0.8 cgg_w 1.6e-15 cdd_w 6.5e-16 cj_w 5.2e-16 id_w 1e-11} 4e-12 1\
    {1e-12 A is outside the swept current of pmos 2 x 0.5 um at corner tt (2e-12 to 2e-08 A)}}

test gmid-2.7 {a corner not in the tables fails} -body {
    set table [asaro::gmid::load sky130 [case_tables written sky130 gmid_sky130_nmos.csv gmid_sky130_pmos.csv]]
    asaro::gmid::point $table nmos tt_hot 2 0.5 2e-9
} -returnCodes error -result {the sky130 gm/ID tables have no corner 'tt_hot': they have tt, ss_cold,\
    ss_hot, ff_cold, ff_hot, sf_cold, sf_hot, fs_cold, fs_hot}

# Tables that must not load

test gmid-3.1 {a missing table is named} -body {
    asaro::gmid::load sky130 [case_tables missing sky130 "" gmid_sky130_pmos.csv]
} -returnCodes error -match glob -result {gm/ID table */missing/sky130_nmos.csv: missing: build it with bin/asaro-match gmid --kit sky130}

test gmid-3.2 {a garbled line is named} -body {
    asaro::gmid::load sky130 [case_tables garbled sky130 gmid_garbled_line.csv gmid_sky130_pmos.csv]
} -returnCodes error -match glob \
    -result {gm/ID table */garbled/sky130_nmos.csv: line 6 holds 'twenty' as gm_id, not a number}

test gmid-3.3 {a missing column is named} -body {
    asaro::gmid::load sky130 [case_tables column sky130 gmid_no_column.csv gmid_sky130_pmos.csv]
} -returnCodes error -match glob -result {gm/ID table */column/sky130_nmos.csv: no column gds_id}

test gmid-3.4 {a corner of the limits file missing from the table is named} -body {
    asaro::gmid::load sky130 [case_tables corner sky130 gmid_missing_corner.csv gmid_sky130_pmos.csv]
} -returnCodes error -match glob \
    -result {gm/ID table */corner/sky130_nmos.csv: no rows of corner sf_hot of the limits file}

test gmid-3.5 {a table of the other kit fails} -body {
    asaro::gmid::load sg13g2 [case_tables other sg13g2 gmid_sky130_nmos.csv gmid_sky130_pmos.csv]
} -returnCodes error -match glob -result {gm/ID table */other/sg13g2_nmos.csv: a table of nmos\
    sky130_fd_pr__nfet_01v8 on sky130, not of nmos sg13_lv_nmos on sg13g2}

test gmid-3.6 {an unknown kit fails with the kit table's error} -body {
    asaro::gmid::load nokit [case_tables written sky130 gmid_sky130_nmos.csv gmid_sky130_pmos.csv]
} -returnCodes error -result {unknown kit 'nokit': the kit table knows sg13g2, sky130}

# Simulated sweeps at tt

# gm/ID against d ln(ID) / dVGS from the neighbouring rows, in moderate inversion
# near gm/ID = 15, of one finger of each device
test gmid-4.1 {gm/ID agrees with the slope of log(id) on both kits} -body {
    set misses {}
    foreach {kit polarity w} {sky130 nmos 1 sky130 pmos 2 sg13g2 nmos 1 sg13g2 pmos 1} {
        set rows [sweep_rows $kit $polarity $w 1]
        set best 1
        for {set index 1} {$index < [llength $rows] - 1} {incr index} {
            if {abs([lindex $rows $index 7] - 15) < abs([lindex $rows $best 7] - 15)} {
                set best $index
            }
        }
        lassign [lindex $rows $best-1] - - - - - below_vgs below_id
        lassign [lindex $rows $best+1] - - - - - above_vgs above_id
        set slope [expr {log($above_id / $below_id) / ($above_vgs - $below_vgs)}]
        set gm_id [lindex $rows $best 7]
        if {abs($gm_id / $slope - 1) > 0.05} {
            lappend misses "$kit $polarity: gm/ID $gm_id against a slope of $slope"
        }
    }
    set misses
} -result {}

test gmid-4.2 {the off-state current matches an op run of one finger} -body {
    set misses {}
    foreach kit {sky130 sg13g2} {
        set table [lindex [sweep_rows $kit nmos 1 1] 0 6]
        set single [dict get [single_finger $kit 1 1 0.5] ioff]
        if {abs($table / $single - 1) > 0.01} {
            lappend misses "$kit: the table gives $table A, the op run $single A"
        }
    }
    set misses
} -result {}

test gmid-4.3 {the gate capacitance matches an AC run of one finger} -body {
    set misses {}
    foreach kit {sky130 sg13g2} {
        set row [lsearch -inline -exact -real -index 5 [sweep_rows $kit nmos 1 1] 0.5]
        set single [dict get [single_finger $kit 1 1 0.5] cgate]
        set table [lindex $row 9]
        if {abs($table / $single - 1) > 0.01} {
            lappend misses "$kit: the table gives $table F, the AC run $single F"
        }
    }
    set misses
} -result {}

cleanupTests
