package require tcltest 2.5
namespace import ::tcltest::*
package require asaro

set root [file dirname [file dirname [file normalize [info script]]]]
set bench_figures {
    supply       {idd_ua vout_high_v vout_low_v vout_nobias_v}
    offset       {vos_mv}
    delay        {tpd_us tpd_small_us}
    supply_shift {trip_shift_mv}
    common_mode  {vcm_min_v vcm_max_v}
}

proc bench_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc bench_write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc bench_decks {name {kit sky130}} {
    set out [makeDirectory $name]
    asaro::benches::write $kit $out
    return $out
}

# Names that a deck echoes as "name = value"
proc bench_echoed {text} {
    lsort -unique [lmap {all name} [regexp -all -inline -line {^\s*echo "(\w+) = } $text] {set name}]
}

# Deck for ngspice alone: models, supply and temperature, the netlist, then the
# bench. SG13G2 loads its models through the kit's start-up file.
proc bench_run_deck {kit_name bench netlist folder} {
    set kit [asaro::kit::get $kit_name]
    set section [dict get [dict get $kit sections] tt]
    set lines [split [bench_read [file join $folder $bench.sp]] \n]
    set text [join [list \
        "* $bench bench on [file tail $netlist]" \
        ".lib [lindex [dict get $kit models] 0] $section" \
        ".param vdd=[dict get $kit supply]" \
        ".temp 27" \
        ".include $netlist" \
        {*}[lrange $lines 1 end]] \n]
    set deck [file join $folder $bench.run.sp]
    bench_write $deck $text
    set start ""
    if {[dict exists $kit spiceinit]} {
        set start [bench_read [dict get $kit spiceinit]]
    }
    bench_write [file join $folder .spiceinit] "${start}\nset num_threads=1\n"
    return $deck
}

# Values come from standard output alone, where stderr cannot break into a line.
# Failed measures are kept apart from the errors, since a search may expect one.
proc bench_parse {output messages} {
    set values {}
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $output] {
        dict lappend values $name $value
    }
    set log "$output\n$messages"
    set failed [lmap {all name} [regexp -all -inline -line {^\s*meas\w*\s+\w+\s+(\w+)\s.*failed!} $log] {set name}]
    set errors {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL|error:)} $line] && ![regexp {^\s*Error: measure } $line]} {
            lappend errors [string trim $line]
        }
    }
    return [dict create values $values failed $failed errors $errors ran [regexp {Doing analysis} $log]]
}

# Offset and supply benches on a netlist, as {bench result ...}. The two benches
# run at once, each in its own folder with its own start-up file.
proc bench_sense_runs {kit label netlist} {
    set saved [array get ::env SPICE_USERINIT_DIR]
    set pipes {}
    foreach bench {offset supply} {
        set folder [bench_decks sense_${kit}_${label}_$bench $kit]
        set deck [bench_run_deck $kit $bench $netlist $folder]
        set ::env(SPICE_USERINIT_DIR) $folder
        set messages [file join $folder stderr.log]
        lappend pipes $bench [open |[list env PDK=[dict get [asaro::kit::get $kit] pdk] \
            ngspice -b $deck 2> $messages] r] $messages
    }
    unset ::env(SPICE_USERINIT_DIR)
    array set ::env $saved

    set runs {}
    foreach {bench pipe messages} $pipes {
        set output [read $pipe]
        set status ok
        if {[catch {close $pipe} message]} {
            set status "ngspice failed: $message"
        }
        set result [bench_parse $output [bench_read $messages]]
        dict set result status $status
        lappend runs $bench $result
        removeDirectory sense_${kit}_${label}_$bench
    }
    return $runs
}

proc bench_swapped_netlist {netlist} {
    set text [bench_read $netlist]
    set count [regsub -line {^(\.subckt threshold_comparator vdd vss) inp inn (ibias out)\s*$} $text {\1 inn inp \2} text]
    if {$count != 1} {
        error "no .subckt line with the ports in order in $netlist"
    }
    return [makeFile $text swapped_threshold_comparator.spice]
}

# One value of a figure as a number, or an error naming what is missing
proc bench_value {result name} {
    set values [expr {[dict exists $result values $name] ? [dict get $result values $name] : {}}]
    if {[llength $values] != 1 || ![string is double -strict [lindex $values 0]]} {
        error "$name printed [llength $values] times as {$values}"
    }
    return [lindex $values 0]
}

proc bench_clean {result} {
    if {[dict get $result status] ne "ok" || ![dict get $result ran]} {
        return "[dict get $result status], analysis ran: [dict get $result ran]"
    }
    if {[llength [dict get $result errors]] > 0} {
        return "errors: [join [dict get $result errors] {; }]"
    }
    return clean
}

# A deck of the bench (the common-mode deck by default) for SKY130's supply on a
# behavioural stand-in from tests/cases, which needs no models. The start-up
# file sets the HSPICE compatibility that sign-off runs ngspice under. params
# replaces the values of the stand-in's own .param line.
proc bench_stand_in_run {name stand_in {params {}} {bench common_mode}} {
    global root
    set text [bench_read [file join $root tests cases $stand_in]]
    dict for {param value} $params {
        if {[regsub -line "(\\m$param=)\\S+" $text "\\1$value" text] != 1} {
            error "no parameter $param in $stand_in"
        }
    }
    set folder [makeDirectory $name]
    set netlist [file join $folder stand_in.spice]
    bench_write $netlist $text

    set supply [dict get [asaro::kit::get sky130] supply]
    if {$bench eq "common_mode"} {
        set lines [split [asaro::benches::common_mode_deck $supply] \n]
    } else {
        set lines [split [asaro::benches::${bench}_deck] \n]
    }
    set deck [file join $folder $bench.run.sp]
    bench_write $deck [join [list "* $bench bench on $stand_in" ".param vdd=$supply" \
        ".include $netlist" {*}[lrange $lines 1 end]] \n]
    bench_write [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"

    set messages [file join $folder stderr.log]
    set pipe [open |[list env SPICE_USERINIT_DIR=$folder ngspice -b $deck 2> $messages] r]
    set output [read $pipe]
    set status ok
    if {[catch {close $pipe} message]} {
        set status "ngspice failed: $message"
    }
    set result [bench_parse $output [bench_read $messages]]
    dict set result status $status
    dict set result output $output
    removeDirectory $name
    return $result
}

# Every value printed under a name, to the millivolt
proc bench_printed {result name} {
    if {![dict exists $result values $name]} {
        return {}
    }
    lmap value [dict get $result values $name] {format %.3f $value}
}

test benches-1.1 {the writer gives the five decks} -setup {
    set out [bench_decks benches_five]
} -body {
    lsort [lmap path [glob -directory $out *.sp] {file tail $path}]
} -cleanup {
    removeDirectory benches_five
} -result {common_mode.sp delay.sp offset.sp supply.sp supply_shift.sp}

test benches-1.2 {every deck has a title line and names its generator} -setup {
    set out [bench_decks benches_title]
} -body {
    lmap bench [dict keys $bench_figures] {
        lassign [split [bench_read [file join $out $bench.sp]] \n] title note
        list $bench [regexp {^\* Threshold comparator: \S} $title] [string match {* bin/asaro-match views *} $note]
    }
} -cleanup {
    removeDirectory benches_title
} -result {{supply 1 1} {offset 1 1} {delay 1 1} {supply_shift 1 1} {common_mode 1 1}}

test benches-1.3 {every deck instantiates the comparator by name and feeds it from vdd} -setup {
    set out [bench_decks benches_dut]
} -body {
    lmap bench [dict keys $bench_figures] {
        set text [bench_read [file join $out $bench.sp]]
        list [regexp -line {^xdut vdd 0 inp inn ibias out threshold_comparator$} $text] \
             [regexp -line {^vsupply vdd 0 \{vdd\}$} $text] \
             [regexp -nocase -line {^\s*\.(lib|temp|subckt|param vdd)\M} $text]
    }
} -cleanup {
    removeDirectory benches_dut
} -result {{1 1 0} {1 1 0} {1 1 0} {1 1 0} {1 1 0}}

test benches-1.4 {every deck prints exactly its own figures} -setup {
    set out [bench_decks benches_figures]
} -body {
    set wrong {}
    dict for {bench figures} $bench_figures {
        set names [bench_echoed [bench_read [file join $out $bench.sp]]]
        if {$names ne [lsort $figures]} {
            lappend wrong $bench $names
        }
    }
    set wrong
} -cleanup {
    removeDirectory benches_figures
} -result {}

test benches-1.5 {the supply deck prints the current high, low, then at the peak} -setup {
    set out [bench_decks benches_order]
} -body {
    set text [bench_read [file join $out supply.sp]]
    lmap {all name} [regexp -all -inline -line {^\s*echo "(idd_ua|vout_\w+) = } $text] {set name}
} -cleanup {
    removeDirectory benches_order
} -result {idd_ua vout_high_v idd_ua vout_low_v idd_ua vout_nobias_v}

test benches-1.6 {an unknown kit fails before any deck is written} -setup {
    set out [file join [temporaryDirectory] benches_nokit]
} -body {
    set code [catch {asaro::benches::write nokit $out} message]
    list $code [string match {unknown kit 'nokit'*} $message] [file exists $out]
} -result {1 1 0}

# The output rows' limits of each kit's limits file
foreach kit {sky130 sg13g2} {
    set netlist [file join $root build $kit threshold_comparator.spice]
    set limits [asaro::limits::for_kit $kit]
    set high_limit [dict get [asaro::limits::spec $limits output_high] min]
    set low_limit [dict get [asaro::limits::spec $limits output_low] max]

    test benches-2.1-$kit "$kit: the comparator as drawn trips within 5 mV and meets the output rows" -body {
        set runs [bench_sense_runs $kit plain $netlist]
        set offset [dict get $runs offset]
        set supply [dict get $runs supply]
        set vos [bench_value $offset vos_mv]
        set high [bench_value $supply vout_high_v]
        set low [bench_value $supply vout_low_v]
        list [bench_clean $offset] [bench_clean $supply] [expr {abs($vos) <= 5}] \
            [llength [dict get $supply values idd_ua]] [expr {$high >= $high_limit && $low <= $low_limit}]
    } -result {clean clean 1 3 1}

    test benches-2.2-$kit "$kit: with inp and inn swapped there is no trip point and an output row fails" -setup {
        set swapped [bench_swapped_netlist $netlist]
    } -body {
        set runs [bench_sense_runs $kit swapped $swapped]
        set offset [dict get $runs offset]
        set supply [dict get $runs supply]
        set high [bench_value $supply vout_high_v]
        set low [bench_value $supply vout_low_v]
        list [bench_clean $offset] [dict get $offset failed] [dict exists $offset values vos_mv] \
            [bench_clean $supply] [expr {$high < $high_limit || $low > $low_limit}]
    } -cleanup {
        removeFile swapped_threshold_comparator.spice
    } -result {clean trip_coarse 0 clean 1}
}

# The stand-in on SKY130's grid of 10 mV, with VDD/3 at 0.6 V. Its trip point
# lies 0.3217 mV/V x (0.6 V - vcm) from the reference, at most 0.39 mV over the
# grid. Below 0.305 V it moves up by another 5.5 mV, so 0.30 V fails the 5 mV
# criterion (5.6 mV) and 0.31 V is the bottom. Above 1.265 V the supply current
# drops by 15 percent, so 1.27 V fails the 10 percent criterion and 1.26 V is the
# top. A shift of 20 mV puts the trip point outside the 6 mV that the probe sweeps,
# so the same ends come from missed trip measures.
test benches-3.1 {common mode: each end of the stand-in is set by its own criterion} -body {
    set result [bench_stand_in_run stand_in_range common_mode_stand_in.spice]
    list [bench_clean $result] [dict get $result failed] \
        [bench_printed $result vcm_min_v] [bench_printed $result vcm_max_v]
} -result {clean {} 0.310 1.260}

test benches-3.2 {common mode: a trip point past the probe's sweep fails only the trip measure} -body {
    set result [bench_stand_in_run stand_in_miss common_mode_stand_in.spice {trip_shift 20e-3}]
    list [bench_clean $result] [lsort -unique [dict get $result failed]] \
        [bench_printed $result vcm_min_v] [bench_printed $result vcm_max_v]
} -result {clean trip 0.310 1.260}

# With both edges off the grid the ends are the ends of the grid, and with the
# edges 5 mV either side of VDD/3 both neighbours fail and both ends are VDD/3.
test benches-3.3 {common mode: a stand-in that works over the whole grid gives 0 and VDD} -body {
    set result [bench_stand_in_run stand_in_whole common_mode_stand_in.spice {low_edge -1 high_edge 2}]
    list [bench_clean $result] [bench_printed $result vcm_min_v] [bench_printed $result vcm_max_v]
} -result {clean 0.000 1.800}

test benches-3.4 {common mode: a stand-in whose neighbours of VDD/3 fail gives VDD/3 for both ends} -body {
    set result [bench_stand_in_run stand_in_narrow common_mode_stand_in.spice {low_edge 0.595 high_edge 0.605}]
    list [bench_clean $result] [bench_printed $result vcm_min_v] [bench_printed $result vcm_max_v]
} -result {clean 0.600 0.600}

test benches-3.5 {common mode: a stand-in that never switches prints no figures} -body {
    set result [bench_stand_in_run stand_in_stuck common_mode_stuck.spice]
    list [bench_clean $result] [dict get $result values] \
        [string match "*out does not switch with a common mode of VDD/3*" [dict get $result output]]
} -result {clean {} 1}

# The trip search of the offset deck on a stand-in whose out follows a tanh of
# 0.1 mV about its trip point, so the crossing of half the supply lies at the
# trip point itself: 3.217 mV, -47.553 mV, and 0 V, which sits on a point of
# every sweep, each within 0.5 uV. A trip point past 100 mV, or an out that
# falls as inp rises, gives no figure.
test benches-4.1 {the trip search finds a known trip point to 10 uV, inside a sweep and on one of its points} -body {
    lmap trip {3.217e-3 -47.553e-3 0} {
        set result [bench_stand_in_run trip_search trip_stand_in.spice [list trip $trip] offset]
        set error [expr {abs([bench_value $result vos_mv] - 1000 * $trip)}]
        list [bench_clean $result] [dict get $result failed] [expr {$error < 0.0005 ? "within" : "off by $error mV"}]
    }
} -result {{clean {} within} {clean {} within} {clean {} within}}

test benches-4.2 {a trip point past 100 mV, or the wrong sense, gives no trip point} -body {
    lmap params {{trip 0.1005} {trip 2e-3 sense -1}} {
        set result [bench_stand_in_run trip_search trip_stand_in.spice $params offset]
        list [bench_clean $result] [dict get $result failed] [dict exists $result values vos_mv]
    }
} -result {{clean trip_coarse 0} {clean trip_coarse 0}}

cleanupTests
