package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root designs threshold_comparator studies mn4_leakage.tcl]

proc study_rows {} {
    global script
    set rows {}
    foreach line [lrange [split [string trim [exec tclsh $script]] \n] 1 end] {
        lassign $line kit size leak shifted unit
        dict set rows $kit [dict create leak $leak shifted $shifted unit $unit]
    }
    return $rows
}

# A threshold 4 sigma low multiplies a subthreshold current by exp(4 sigma / (n UT)).
# With sigma = 3.9 mV um / sqrt(0.15 um2) = 10.1 mV, n from 1.2 to 1.5 and UT = 34.3 mV
# at 125 C, that factor lies between 2.2 and 2.7.
test studies-1.1 {MN4 leakage on SG13G2 grows with the shifted threshold as by hand} -body {
    set rows [study_rows]
    set sg13g2 [dict get $rows sg13g2]
    set ratio [expr {[dict get $sg13g2 shifted] / [dict get $sg13g2 leak]}]
    list [expr {$ratio > 2.2 && $ratio < 2.7 ? "in range" : $ratio}] \
         [expr {abs([dict get $sg13g2 unit] - 100.0) < 10.0 ? "mirrors 100 nA" : [dict get $sg13g2 unit]}] \
         [expr {[dict get [dict get $rows sky130] leak] < 0.01 * [dict get $sg13g2 leak]}]
} -result {{in range} {mirrors 100 nA} 1}

cleanupTests
