#!/usr/bin/env tclsh
# Operating point of the SKY130 comparator at tt with the bias current removed
# and inp 50 mV above inn, to show which devices set out.

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root lib]
package require asaro

set kit sky130
set entry [asaro::kit::get $kit]
set supply [dict get $entry supply]
set netlist [file join $root build $kit threshold_comparator.spice]
if {![file exists $netlist]} {
    error "no netlist at $netlist: run make netlist first"
}
set nodes {ibias xdut.tail xdut.na xdut.n1 xdut.n2 xdut.pu out}

set deck [join [list \
    "Threshold comparator on $kit at tt without bias current" \
    ".lib [lindex [dict get $entry models] 0] [dict get [dict get $entry sections] tt]" \
    ".include $netlist" \
    ".temp 27" \
    "xdut vdd 0 inp inn ibias out threshold_comparator" \
    "vsupply vdd 0 $supply" \
    "vinn inn 0 [expr {$supply / 3.0}]" \
    "vinp inp 0 [expr {$supply / 3.0 + 0.05}]" \
    ".control" \
    "set num_threads=1" \
    "op" \
    {*}[lmap node $nodes {set line "echo \"$node = \$&v($node)\""}] \
    ".endc" \
    ".end"] \n]\n

set values [asaro::ngspice::run [file join $root build studies no_bias] $deck $nodes $kit]

puts [format "%-10s %s" node "voltage (V)"]
foreach node $nodes {
    puts [format "%-10s %.3f" [string map {xdut. ""} $node] [dict get $values $node]]
}
