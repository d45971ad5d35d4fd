package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout footprint.tcl]
set design [file join $root designs threshold_comparator sky130 sizes.tcl]

# A GDS named in ASARO_LAYOUT_GDS is measured as it is; otherwise one is drawn
# in a folder of build/ beside the test folder, so that tcltest finds nothing left behind
proc layout_gds {} {
    global root design
    if {[info exists ::env(ASARO_LAYOUT_GDS)] && $::env(ASARO_LAYOUT_GDS) ne ""} {
        return $::env(ASARO_LAYOUT_GDS)
    }
    set gds [file join $root build layout_test threshold_comparator.gds]
    file mkdir [file dirname $gds]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec -ignorestderr env ASARO_SIZES=$design ASARO_GDS=$gds \
        magic -dnull -noconsole -rcfile $rc [file join $root layout threshold_comparator.tcl] </dev/null
    return $gds
}

proc gds_box {gds} {
    set script [makeFile {
import pya
layout = pya.Layout()
layout.read(gds)
box = layout.top_cell().dbbox()
print("%.3f %.3f" % (box.width(), box.height()))
} gds_box.py]
    set box [lindex [split [string trim [exec klayout -zz -rd gds=$gds -r $script]] \n] end]
    removeFile gds_box.py
    return $box
}

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
test layout-1.1 {the drawn box agrees with the footprint within 5 percent} -body {
    lassign [asaro::layout::footprint [asaro::sizes::read $design sky130]] width height
    lassign [gds_box [layout_gds]] drawn_width drawn_height
    set errors [list [expr {abs($drawn_width - $width) / $width}] [expr {abs($drawn_height - $height) / $height}]]
    expr {[tcl::mathfunc::max {*}$errors] <= 0.05 ? "agrees" : "drawn $drawn_width x $drawn_height, footprint $width x $height"}
} -result agrees

test layout-1.2 {the footprint stays under the 3000 um2 area row} -body {
    lassign [asaro::layout::footprint [asaro::sizes::read $design sky130]] width height
    expr {$width * $height < 3000}
} -result 1

test layout-1.3 {a garbled sizes dictionary fails with a clear error} -body {
    asaro::layout::footprint {device MP}
} -returnCodes error -match glob -result {layout: footprint needs the sizes dictionary read by asaro::sizes::read*}

cleanupTests
