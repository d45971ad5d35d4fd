#!/usr/bin/env tclsh
# Off-state leakage of the inverter NMOS MN4 against the current of one ML unit,
# at ff and 125 C on both kits, nominal and with MN4's threshold 4 sigma low.

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root lib]
package require asaro

# MN4 and the bias unit of each kit, and the per-device VT mismatch constant (mV um) of its model
set cases {
    sky130 {mn4 {0.5 1} unit {4 4} avt 3.356}
    sg13g2 {mn4 {0.3 0.5} unit {2 4} avt 3.9}
}
set temperature 125
set shift 4

puts [format "%-8s %-10s %12s %16s %10s" kit MN4 "leak (nA)" "leak 4 sigma" "ML (nA)"]
dict for {kit study} $cases {
    set entry [asaro::kit::get $kit]
    set nmos [dict get $entry nmos]
    set pmos [dict get $entry pmos]
    set supply [dict get $entry supply]
    lassign [dict get $study mn4] w l
    lassign [dict get $study unit] unit_w unit_l
    set sigma [expr {[dict get $study avt] / sqrt($w * $l) / 1000.0}]
    set gate [expr {$shift * $sigma}]
    set ff [dict get [dict get $entry sections] ff]
    set scale [dict get $entry scale]
    set device_scale "w=${w}$scale l=${l}$scale"
    set unit_scale "w=${unit_w}$scale l=${unit_l}$scale"
    set deck [join [list \
        "MN4 leakage against one ML unit on $kit at ff and $temperature C" \
        ".lib [lindex [dict get $entry models] 0] $ff" \
        ".temp $temperature" \
        "vdd vdd 0 $supply" \
        "vdrain drain 0 $supply" \
        "vshifted shifted 0 $supply" \
        "vgate gate 0 $gate" \
        "xoff drain 0 0 0 [dict get $nmos name] $device_scale" \
        "xlow shifted gate 0 0 [dict get $nmos name] $device_scale" \
        "ibias bias 0 100n" \
        "xbias bias bias vdd vdd [dict get $pmos name] $unit_scale" \
        "xlimit pu bias vdd vdd [dict get $pmos name] $unit_scale" \
        "vpu pu 0 [expr {$supply / 2.0}]" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let ileak = -i(vdrain)" \
        "let ileak_shifted = -i(vshifted)" \
        "let iml = i(vpu)" \
        "echo \"ileak = \$&ileak\"" \
        "echo \"ileak_shifted = \$&ileak_shifted\"" \
        "echo \"iml = \$&iml\"" \
        ".endc" \
        ".end"] \n]\n
    set values [asaro::ngspice::run [file join $root build studies mn4_leakage $kit] $deck \
        {ileak ileak_shifted iml} $kit]
    puts [format "%-8s %-10s %12.4g %16.4g %10.4g" $kit "$w/$l" \
        [expr {[dict get $values ileak] * 1e9}] [expr {[dict get $values ileak_shifted] * 1e9}] \
        [expr {[dict get $values iml] * 1e9}]]
}
