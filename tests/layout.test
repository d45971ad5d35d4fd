package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout footprint.tcl]

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

# Magic rc file of each kit, from the kit table
set magicrc [dict create]
foreach kit {sky130 sg13g2} {
    dict set magicrc $kit [dict get [asaro::kit::get $kit] magicrc]
}

proc design {kit} {
    global root
    return [file join $root designs threshold_comparator $kit sizes.tcl]
}

# Run the generator; returns its exit status and its error output
proc generate {kit rc gds} {
    global root
    set status [catch {
        exec env ASARO_KIT=$kit ASARO_SIZES=[design $kit] ASARO_GDS=$gds \
            magic -dnull -noconsole -rcfile $rc \
            [file join $root layout threshold_comparator.tcl] </dev/null 2>@1
    } output]
    return [list $status $output]
}

# A GDS named in ASARO_LAYOUT_GDS_SKY130 or ASARO_LAYOUT_GDS_SG13G2 is measured as
# it is; otherwise one is drawn in a folder of build/ beside the test folder, so
# that tcltest finds nothing left behind
proc layout_gds {kit} {
    global root magicrc
    set name ASARO_LAYOUT_GDS_[string toupper $kit]
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    set gds [file join $root build layout_test $kit threshold_comparator.gds]
    file mkdir [file dirname $gds]
    file delete $gds
    lassign [generate $kit [dict get $magicrc $kit] $gds] status output
    if {$status != 0 || ![file exists $gds]} {
        error "the $kit generator drew no layout: [lindex [split [string trim $output] \n] end]"
    }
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

foreach kit [dict keys $magicrc] {
    test layout-1.1-$kit "the drawn $kit box agrees with the footprint within 5 percent" -body {
        lassign [asaro::layout::footprint [asaro::sizes::read [design $kit] $kit] $kit] width height
        lassign [gds_box [layout_gds $kit]] drawn_width drawn_height
        set errors [list [expr {abs($drawn_width - $width) / $width}] [expr {abs($drawn_height - $height) / $height}]]
        expr {[tcl::mathfunc::max {*}$errors] <= 0.05 ? "agrees" : "drawn $drawn_width x $drawn_height, footprint $width x $height"}
    } -result agrees

    test layout-1.2-$kit "the $kit footprint stays under the 3000 um2 area row" -body {
        lassign [asaro::layout::footprint [asaro::sizes::read [design $kit] $kit] $kit] width height
        expr {$width * $height < 3000}
    } -result 1

    test layout-1.3-$kit "a garbled sizes dictionary fails with a clear error on $kit" -body {
        asaro::layout::footprint {device MP} $kit
    } -returnCodes error -match glob -result {layout: footprint needs the sizes dictionary read by asaro::sizes::read*}
}

test layout-2.1 {a kit without layout rules fails with a clear error} -body {
    asaro::layout::footprint [asaro::sizes::read [design sky130] sky130] nokit
} -returnCodes error -result {layout: no layout rules for kit 'nokit' (known: sky130, sg13g2)}

test layout-2.2 {the generator stops on a kit without layout rules} -body {
    generate nokit [dict get $magicrc sky130] [file join [temporaryDirectory] nokit.gds]
} -match glob -result {1 *layout: no layout rules for kit 'nokit'*}

test layout-2.3 {the generator stops when the rc file loads another kit's technology} -body {
    generate sg13g2 [dict get $magicrc sky130] [file join [temporaryDirectory] mismatch.gds]
} -match glob -result {1 *kit sg13g2 needs Magic's ihp-sg13g2 technology, but sky130A is loaded*}

cleanupTests
