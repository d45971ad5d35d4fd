package require tcltest 2.5
namespace import ::tcltest::*
package require asaro

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set design [file join $root designs threshold_comparator sky130 sizes.tcl]

test sizes-1.1 {the committed SKY130 sizes are the sizing tool's} -body {
    set sizes [asaro::sizes::read $design sky130]
    list [dict get $sizes device MP] [dict get $sizes device MN] [dict get $sizes units]
} -result {{nf 24 rows 2 w 384 l 0.18} {nf 4 rows 1 w 20 l 2} {MT 4 MP3 2 ML 1}}

test sizes-1.2 {a missing sizes file fails} -body {
    asaro::sizes::read [file join $cases no_such_sizes.tcl]
} -returnCodes error -match glob -result {sizes file */no_such_sizes.tcl: cannot be read}

test sizes-1.3 {a garbled sizes file fails} -body {
    asaro::sizes::read [file join $cases sizes_garbled.tcl]
} -returnCodes error -match glob -result {sizes file */sizes_garbled.tcl: garbled: *}

test sizes-1.4 {a missing device is named} -body {
    asaro::sizes::read [file join $cases sizes_missing_mirror.tcl]
} -returnCodes error -match glob -result {sizes file *: device MN is missing}

test sizes-1.5 {a width that is no number fails} -body {
    asaro::sizes::read [file join $cases sizes_text_width.tcl]
} -returnCodes error -match glob -result {*MN width must be a positive number, not '20u'}

test sizes-1.6 {a finger below the kit's minimum width fails} -body {
    asaro::sizes::read [file join $cases sizes_below_minimum.tcl] sky130
} -returnCodes error -match glob -result {*MN4 finger width 0.4 um is below the kit's minimum 0.42 um}

test sizes-1.7 {the same sizes pass without a kit to hold them to} -body {
    dict get [asaro::sizes::read [file join $cases sizes_below_minimum.tcl]] device MN4 w
} -result 0.40

test sizes-1.8 {pair fingers that do not fill two-finger units in every row fail} -body {
    asaro::sizes::read [file join $cases sizes_odd_pair_rows.tcl]
} -returnCodes error -match glob -result {*MP needs an even number of fingers in each of its 4 rows, not 7.5}

test sizes-1.9 {the parser cannot reach the file system} -setup {
    set path [makeFile {exec touch /tmp/asaro_sizes_escape} sizes_exec.tcl]
} -body {
    asaro::sizes::read $path
} -cleanup {
    removeFile sizes_exec.tcl
} -returnCodes error -match glob -result {*garbled: invalid command name "exec"}

test sizes-1.10 {a finger above SG13G2's widest model fails} -body {
    asaro::sizes::read $design sg13g2
} -returnCodes error -match glob -result {*MP finger width 16.0 um is above the kit's maximum 10 um; draw more fingers}

test sizes-1.11 {a finger width that the gm/ID tables do not hold fails} -body {
    asaro::sizes::read [file join $cases sizes_width_not_drawn.tcl] sky130
} -returnCodes error -match glob -result {*MN finger width 4.5 um is not one of the widths that the gm/ID tables hold (0.5, 1, 2, 3, 5, 7.5, 10 um)}

cleanupTests
