package require tcltest 2.5
namespace import ::tcltest::*
package require asaro

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# Each kit's MOS symbols and the models its netlist may name, from the kit table
set kits [dict create]
foreach kit {sky130 sg13g2} {
    set symbols {}
    set models {}
    foreach polarity {nmos pmos} {
        set device [asaro::kit::device $kit $polarity]
        lappend symbols [string map {. \\.} [dict get $device symbol]]
        lappend models [dict get $device name]
    }
    dict set kits $kit symbols "([join $symbols |])"
    dict set kits $kit models "([join $models |])"
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Netlist lines joined over continuations, one instance a line
proc netlist_instances {path} {
    set text [string map [list "\n+" " "] [read_text $path]]
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> name d g s b model rest]} {
            regexp -nocase {\mW=(\S+)} $rest -> w
            regexp -nocase {\mL=(\S+)} $rest -> l
            dict set result $name [dict create d $d g $g s $s b $b model $model w $w l $l]
        }
    }
    return $result
}

test schematic-1.2 {a garbled sizes file stops the writer before it writes} -setup {
    set out [makeDirectory schematic_bad]
} -body {
    set code [catch {asaro::schematic::write sky130 [file join $cases sizes_garbled.tcl] $out} message]
    list $code [string match "sizes file *garbled*" $message] [glob -nocomplain -directory $out *]
} -cleanup {
    removeDirectory schematic_bad
} -result {1 1 {}}

test schematic-1.4 {views refuses an unknown kit by name before it reads any sizes} -body {
    catch {exec [info nameofexecutable] [file join $root bin asaro-match] views --kit nokit} message options
    list [lindex [dict get $options -errorcode] end] [string match "*unknown kit 'nokit'*" $message] \
        [string match "*sizes*" $message]
} -result {1 1 0}

foreach kit [dict keys $kits] {
    set design [file join $root designs threshold_comparator $kit]
    set netlist [file join $root build $kit threshold_comparator.spice]
    set symbols [dict get $kits $kit symbols]
    set models [dict get $kits $kit models]

    test schematic-1.1-$kit "$kit: the schematic holds one kit symbol per instance and the six ports in order" -setup {
        set out [makeDirectory schematic_out]
    } -body {
        lassign [asaro::schematic::write $kit [file join $design sizes.tcl] $out] sch sym
        set text [read_text $sch]
        set devices [regexp -all "C \\{$symbols\\}" $text]
        set ports [regexp -all -inline {lab=(\w+) sim_pinnumber} $text]
        list $devices [lmap {all port} $ports {set port}] [file exists $sym]
    } -cleanup {
        removeDirectory schematic_out
    } -result {15 {vdd vss inp inn ibias out} 1}

    test schematic-1.3-$kit "$kit: the committed schematic and symbol are what the writer gives" -setup {
        set out [makeDirectory schematic_again]
    } -body {
        asaro::schematic::write $kit [file join $design sizes.tcl] $out
        list [string equal [read_text [file join $out threshold_comparator.sch]] \
                  [read_text [file join $design threshold_comparator.sch]]] \
             [string equal [read_text [file join $out threshold_comparator.sym]] \
                  [read_text [file join $design threshold_comparator.sym]]]
    } -cleanup {
        removeDirectory schematic_again
    } -result {1 1}

    test schematic-2.1-$kit "$kit: the netlist is a subcircuit with the ports in the order of the port table" -body {
        regexp -line {^\.subckt threshold_comparator (.*)$} [read_text $netlist] -> ports
        string trim $ports
    } -result {vdd vss inp inn ibias out}

    test schematic-2.2-$kit "$kit: inp drives the device on the diode side of the mirror" -body {
        set devices [netlist_instances $netlist]
        set diode [dict get $devices MN1]
        set input [dict get [dict filter $devices script {name device} {
            expr {[dict get $device g] eq "inp"}
        }] MP1]
        list [expr {[dict get $diode d] eq [dict get $diode g]}] \
             [expr {[dict get $input d] eq [dict get $diode d]}] \
             [dict get [dict get $devices MP2] g] [dict get [dict get $devices MN3] g] \
             [dict get [dict get $devices MP2] d]
    } -result {1 1 inn n1 n1}

    test schematic-2.3-$kit "$kit: every current source is a repeat of the bias unit" -body {
        set devices [netlist_instances $netlist]
        set unit [dict get $devices MB]
        set sources [dict filter $devices key MT_* MP3_* ML_*]
        set odd {}
        dict for {name device} $sources {
            if {[dict get $device w] ne [dict get $unit w] || [dict get $device l] ne [dict get $unit l]
                    || [dict get $device g] ne "ibias" || [dict get $device model] ne [dict get $unit model]} {
                lappend odd $name
            }
        }
        list [dict size $sources] $odd
    } -result {7 {}}

    test schematic-2.4-$kit "$kit: the pair sits in its own well on the common source" -body {
        set devices [netlist_instances $netlist]
        lmap name {MP1 MP2} {list [dict get $devices $name s] [dict get $devices $name b]}
    } -result {{tail tail} {tail tail}}

    test schematic-2.5-$kit "$kit: no device carries a multiplier other than one" -body {
        regexp -all -inline {\m(?:m|mult)=(?!1\M)\S+} [read_text $netlist]
    } -result {}

    test schematic-2.6-$kit "$kit: only kit devices are in the block" -body {
        set text [string map [list "\n+" " "] [read_text $netlist]]
        set other {}
        foreach line [split $text \n] {
            if {[regexp {^[A-Za-z]} $line] && ![regexp "^(X\\S+ .* $models |\\.subckt |\\.ends)" $line]} {
                lappend other [lindex $line 0]
            }
        }
        set other
    } -result {}

    test schematic-3.1-$kit "$kit: the symbol places the comparator with its pins in port order" -setup {
        set out [makeDirectory symbol_parent]
        file mkdir [file join $out home .xschem]
    } -body {
        set xschemrc [dict get [asaro::kit::get $kit] xschemrc]

        # xschem exits 10 after this hierarchical netlist even when it is complete,
        # so the netlist itself is judged
        catch {
            exec env HOME=[file join $out home] xschem -n -s -q -x --rcfile $xschemrc \
                --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$design" \
                -o $out -N parent.spice [file join $cases symbol_parent.sch] </dev/null 2>@1
        }
        set text [read_text [file join $out parent.spice]]
        regexp -line {^x1 .*$} $text line
        list $line [regexp {MISSING} $text]
    } -cleanup {
        removeDirectory symbol_parent
    } -result {{x1 supply ground plus minus bias result threshold_comparator} 0}
}

cleanupTests
