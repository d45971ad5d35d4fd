package require tcltest 2.5
namespace import ::tcltest::*
package require asaro

set root [file dirname [file dirname [file normalize [info script]]]]

proc write_table {name lines} {
    set path [makeFile "" $name]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# A coefficient row at one temperature
proc row {device coefficient temperature value} {
    dict create device $device coefficient $coefficient temperature_c $temperature value $value
}

# The temperature sentences of MOS rows only, so that no plot is drawn
proc temperature_text {rows} {
    set text [asaro::report::temperature_section [dict create sky130 [list $rows {}]] \
        [dict create sky130 [list {} {} {} {}]] sky130 [temporaryDirectory]]
    file delete -force [file join [temporaryDirectory] matching]
    return $text
}

# Tables

test report-1.1 {a missing table names the make target} -body {
    asaro::report::read_csv [file join [temporaryDirectory] nokit.csv]
} -returnCodes error -match glob -result {cannot read */nokit.csv: run make fit first}

test report-1.2 {a table without its made-by line is refused} -body {
    asaro::report::read_csv [write_table nokit_garbled.csv {kit,device sky130,nfet sky130,pfet}]
} -returnCodes error -match glob -result {*nokit_garbled.csv is not a table of the fit: it needs a made-by line, a header and rows}

test report-1.3 {a row with a missing field is refused, naming its line} -body {
    asaro::report::read_csv [write_table nokit_short.csv {{# made by: test} kit,device,value sky130,nfet,1 sky130,pfet}]
} -returnCodes error -match glob -result {line 4 of *nokit_short.csv has 2 fields, not 3}

test report-1.4 {a kit table of the format before the free fit is refused, naming the missing column} -body {
    set columns [lsearch -all -inline -not -exact [asaro::report::kit_columns] law_free_scale_w]
    asaro::report::read_csv [write_table nokit_old.csv [list {# made by: test} [join $columns ,] \
        [join [lrepeat [llength $columns] 1] ,]]] [asaro::report::kit_columns]
} -returnCodes error -match glob -result {*nokit_old.csv has no column law_free_scale_w: run make fit again}

# The report reads the sensitivity table through the module's own reader
test report-1.5 {a sensitivity table without one of its figures, or with one that is no number, is refused} -body {
    set cases [file join $root tests cases sensitivities]
    set found {}
    foreach name {no_column garbled} {
        catch {asaro::report::read_sensitivities sg13g2 [file join $cases $name]} message
        lappend found [string map [list [file join $cases $name] CASE] $message]
    }
    join $found \n
} -result {line 3 of CASE/sg13g2_sensitivities.csv has no column s_beta_area
line 4 of CASE/sg13g2_sensitivities.csv has s_beta_l_pct_nm '-0.0124x4381', which is not a valid value there}

# Held-out acceptance of the kit's law

proc heldout_row {temperature errors} {
    set row [dict create device nokit_nmos coefficient A_VT temperature_c $temperature value 1.0]
    foreach geometry [dict get $asaro::fit::groups heldout] {
        set label [asaro::fit::label $geometry]
        dict set row law_heldout_${label}_pct ""
        dict set row additive_heldout_${label}_pct ""
    }
    return [dict merge $row $errors]
}

test report-1.7 {a held-out error of the kit's law past the acceptance is written down, with its temperature} -body {
    list [asaro::report::acceptance_text nokit [list [heldout_row 25 {law_heldout_3x3_pct 14.9}]]] \
        [asaro::report::acceptance_text nokit [list [heldout_row 25 {law_heldout_3x3_pct 3.0}] \
            [heldout_row 100 {law_heldout_3x3_pct -15.2 additive_heldout_3x3_pct 20}]]]
} -result {{Every held-out error of the kit's law on NOKIT lies within the 15 percent acceptance at every\
    temperature of the fit.} {The kit's law on NOKIT misses the 15 percent acceptance at 3 x 3 um for A_VT of\
    nokit_nmos at 100 C (-15.2 percent).}}

# Temperature sentences

test report-2.1 {the largest steady change is found in both orders, and a moving one is named} -body {
    set small [list [row nokit_a A_VT 25 1.0] [row nokit_a A_VT 100 1.005]]
    set large [list [row nokit_b A_VT 25 2.0] [row nokit_b A_VT 100 2.03]]
    set moving [list [row nokit_c A_VT 25 1.0] [row nokit_c A_VT 100 1.1]]
    list [lindex [temperature_text [concat $small $large $moving]] 0] \
        [lindex [temperature_text [concat $moving $large $small]] 0] \
        [lindex [temperature_text [concat $small $large $moving]] 1]
} -result {{2 of the 3 fitted coefficients change by less than 2 percent from 25 to 100 C (at most 1.5 percent).}\
    {2 of the 3 fitted coefficients change by less than 2 percent from 25 to 100 C (at most 1.5 percent).}\
    {The other is A_VT of nokit_c (+10.0 percent).}}

test report-2.2 {a change just past 2 percent counts as moving, and only a pnp gets the xti reason} -body {
    set text [temperature_text [list [row nokit_a A_VT 25 1.0] [row nokit_a A_VT 100 1.0201] \
        [row nokit_b A_VT 25 1.0] [row nokit_b A_VT 100 1.0199]]]
    list [lindex $text 0] [lindex $text 1] [string match *xti* $text]
} -result {{1 of the 2 fitted coefficients change by less than 2 percent from 25 to 100 C (at most 2.0 percent).}\
    {The other is A_VT of nokit_a (+2.0 percent).} 0}

# Nx study verdict

proc nx_text {sigma1 sigma10} {
    set study [list \
        [dict create device nokit_npn group study geometry nx1 emitter_um2 0.063 temperature_c 25 sigma_dic_pct $sigma1] \
        [dict create device nokit_npn group study geometry nx10 emitter_um2 0.63 temperature_c 25 sigma_dic_pct $sigma10]]
    set bipolar [dict create sg13g2 [list [list [row nokit_npn A_dIc 25 3.5]] $study {} \
        [list [dict create device nokit_npn spread_pct 10]]]]
    lindex [asaro::report::nx_section $bipolar sg13g2 [temporaryDirectory]] end-1
}

# The area law asks for 1/sqrt(10) - 1 = -68.4 percent from Nx = 1 to 10
test report-3.1 {a spread flat with Nx does not scale, one on the area law does} -body {
    list [string match "*changes by +5.0 percent at 25 C, where the area law asks for -68.4 percent.\
        The kit's mismatch does not scale with Nx.*" [nx_text 14.0 14.7]] \
        [string match "*changes by -68.4 percent at 25 C, where the area law asks for -68.4 percent.\
        The kit's mismatch scales with Nx.*" [nx_text 14.0 4.4272]]
} -result {1 1}

cleanupTests
