# Floor plan of the threshold comparator, shared by the Magic generator and the footprint.

namespace eval asaro::layout {
    variable kits [dict create]
    variable current ""
}

source [file join [file dirname [info script]] sky130.tcl]
source [file join [file dirname [info script]] sg13g2.tcl]

lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require asaro

# Kit whose layers and rules the plan and the drawing take
proc asaro::layout::use {kit} {
    variable kits
    variable current
    if {![dict exists $kits $kit]} {
        fail "no layout rules for kit '$kit' (known: [join [dict keys $kits] {, }])"
    }
    set current $kit
    return $kit
}

proc asaro::layout::table {part} {
    variable kits
    variable current
    if {$current eq ""} {
        fail "no kit chosen for the layout rules"
    }
    return [dict get $kits $current $part]
}

proc asaro::layout::rule {name} {
    variable kits
    variable current
    if {[catch {dict get $kits $current rules $name} value]} {
        if {$current eq ""} {
            fail "no kit chosen for the layout rules"
        }
        fail "kit $current has no layout rule '$name'"
    }
    return $value
}

proc asaro::layout::layer {name {part ""}} {
    if {$part eq ""} {
        return [dict get [table layers] $name]
    }
    return [dict get [table layers] $name $part]
}

proc asaro::layout::snap {value} {
    set grid [rule grid]
    return [expr {round($value / $grid) * $grid}]
}

proc asaro::layout::fail {message} {
    error "layout: $message" {} [list ASARO LAYOUT]
}

# Row elements
proc asaro::layout::strip {net} {
    return [dict create kind strip net $net]
}

proc asaro::layout::gate {net w l side head} {
    return [dict create kind gate net $net w [snap $w] l [snap $l] side $side head $head]
}

proc asaro::layout::gap {} {
    return [dict create kind gap]
}

proc asaro::layout::row_length {elements} {
    set length 0.0
    foreach element $elements {
        switch [dict get $element kind] {
            strip { set length [expr {$length + [rule strip]}] }
            gate  { set length [expr {$length + [dict get $element l]}] }
            gap   { set length [expr {$length + [rule island_gap]}] }
        }
    }
    return [snap $length]
}

proc asaro::layout::row_height {elements} {
    set height 0.0
    foreach element $elements {
        if {[dict get $element kind] eq "gate"} {
            set height [expr {max($height, [dict get $element w])}]
        }
    }
    return $height
}

proc asaro::layout::finger_width {record} {
    return [snap [expr {[dict get $record w] / double([dict get $record nf])}]]
}

# Chain the fingers of one instance onto a row, sharing a strip with the
# previous finger where the nets allow and opening a new island where not
proc asaro::layout::chain {elements_name record side head} {
    upvar 1 $elements_name elements
    set width [finger_width $record]
    set length [dict get $record l]
    set source [dict get $record s]
    set drain [dict get $record d]
    set last ""
    if {[llength $elements] > 0} {
        set tail [lindex $elements end]
        if {[dict get $tail kind] eq "strip"} {
            set last [dict get $tail net]
        }
    }
    for {set finger 0} {$finger < [dict get $record nf]} {incr finger} {
        if {$last eq $source} {
            set next $drain
        } elseif {$last eq $drain} {
            set next $source
        } else {
            if {$last ne ""} {
                lappend elements [gap]
            }
            lappend elements [strip $source]
            set next $drain
        }
        lappend elements [gate [dict get $record g] $width $length $side $head]
        lappend elements [strip $next]
        set last $next
    }
}

proc asaro::layout::by_role {list role} {
    set found {}
    foreach record $list {
        if {[dict get $record role] eq $role} {
            lappend found $record
        }
    }
    return $found
}

proc asaro::layout::by_name {list name} {
    foreach record $list {
        if {[dict get $record name] eq $name} {
            return $record
        }
    }
    fail "instance $name is not in the device list"
}

# PMOS row: bias, tail and load units, then the inverter pull-up
proc asaro::layout::bias_row {list} {
    set elements {}
    foreach role {MB MT MP3 ML MP4} {
        foreach record [by_role $list $role] {
            chain elements $record bottom bus
        }
    }
    return $elements
}

# Two-finger units in common-centroid order, ABBA for A and B
proc asaro::layout::centroid_order {count_a count_b shift} {
    set order {}
    set position $shift
    while {$count_a > 0 || $count_b > 0} {
        set want_a [expr {($position % 4) in {0 3}}]
        if {($want_a && $count_a > 0) || $count_b == 0} {
            lappend order A
            incr count_a -1
        } else {
            lappend order B
            incr count_b -1
        }
        incr position
    }
    return $order
}

proc asaro::layout::unit {elements_name record side head} {
    upvar 1 $elements_name elements
    set width [finger_width $record]
    set length [dict get $record l]
    lappend elements [gate [dict get $record g] $width $length $side $head]
    lappend elements [strip [dict get $record d]]
    lappend elements [gate [dict get $record g] $width $length $side $head]
    lappend elements [strip [dict get $record s]]
}

# NMOS row: interdigitated mirror, second stage, then the inverter pull-down
proc asaro::layout::nmos_row {list} {
    set mirror_a [by_name $list MN1]
    set mirror_b [by_name $list MN2]
    set stage [by_name $list MN3]
    set ground [dict get $mirror_a s]
    foreach record [list $mirror_a $mirror_b] {
        if {[dict get $record nf] % 2 != 0} {
            fail "[dict get $record name] needs an even number of fingers for the interdigitated mirror"
        }
    }
    set length [expr {max([dict get $mirror_a l], [dict get $mirror_b l], [dict get $stage l])}]
    set height [expr {max([finger_width $mirror_a], [finger_width $mirror_b])}]

    set elements [list [strip $ground] [gate $ground $height $length top tie] [strip $ground]]
    foreach which [centroid_order [expr {[dict get $mirror_a nf] / 2}] [expr {[dict get $mirror_b nf] / 2}] 0] {
        unit elements [expr {$which eq "A" ? $mirror_a : $mirror_b}] top bus
    }
    lappend elements [gate $ground [expr {max($height, [finger_width $stage])}] $length top tie]
    lappend elements [strip $ground]
    chain elements $stage top bus
    if {[dict get [lindex $elements end] net] ne $ground} {
        lappend elements [gap] [strip $ground]
    }
    lappend elements [gate $ground [finger_width $stage] $length top tie] [strip $ground]
    chain elements [by_name $list MN4] top bus
    return $elements
}

# Input pair rows, each closed by one dummy finger at both ends; a row holds
# the same number of fingers of MP1 (A) and MP2 (B)
proc asaro::layout::pair_rows {list} {
    set first [by_name $list MP1]
    set second [by_name $list MP2]
    set common [dict get $first s]
    set rows [dict get $first rows]
    foreach key {nf rows s} {
        if {[dict get $first $key] ne [dict get $second $key]} {
            fail "MP1 and MP2 differ in $key, so they cannot share one array"
        }
    }
    set fingers [expr {[dict get $first nf] / $rows}]
    if {[dict get $first nf] % $rows != 0 || $fingers % 2 != 0} {
        fail "the pair needs an even number of fingers of each device in each row, not [dict get $first nf] in $rows rows"
    }
    set height [expr {max([finger_width $first], [finger_width $second])}]
    set length [expr {max([dict get $first l], [dict get $second l])}]

    set result {}
    set count_a 0
    for {set row 0} {$row < $rows} {incr row} {
        set order [centroid_order [expr {$fingers / 2}] [expr {$fingers / 2}] [expr {2 * ($row % 2)}]]
        set elements [list [strip $common] [gate $common $height $length top tie] [strip $common]]
        foreach which $order {
            if {$which eq "A"} {
                unit elements $first top bus
                incr count_a 2
            } else {
                unit elements $second bottom bus
            }
        }
        lappend elements [gate $common $height $length top tie] [strip $common]
        lappend result $elements
    }
    if {$count_a != [dict get $first nf]} {
        fail "the pair array of $rows rows does not split [dict get $first nf] fingers evenly between MP1 and MP2"
    }
    return $result
}

# Short dummy row with the same poly pitch as the active rows
proc asaro::layout::dummy_row {row net side} {
    set elements {}
    foreach element $row {
        if {[dict get $element kind] eq "gate"} {
            lappend elements [gate $net [rule dummy_width] [dict get $element l] $side pad]
        } else {
            lappend elements [strip $net]
        }
    }
    return $elements
}

proc asaro::layout::plan {sizes kit} {
    use $kit
    if {[catch {asaro::circuit::instances $sizes} list]} {
        fail "sizes are not usable for the device list: $list"
    }
    set plan [dict create kit $kit list $list]
    set bias [bias_row $list]
    set nmos [nmos_row $list]
    set pair [pair_rows $list]
    set common [dict get [by_name $list MP1] s]
    dict set plan bias $bias
    dict set plan nmos $nmos
    dict set plan pair $pair
    dict set plan dummy_low [dummy_row [lindex $pair 0] $common bottom]
    dict set plan dummy_high [dummy_row [lindex $pair end] $common top]

    # Ring stack from a dummy row's outer edge to the p-tap ring's outer edge
    set tap [rule tap_width]
    set outer [expr {[rule head_depth] + [rule ring_bar] + $tap + [rule well_tap] + [rule ptap_well] + $tap}]
    set uring [expr {[rule ring_diff] + $tap + [rule well_tap] + [rule ptap_well] + $tap}]
    dict set plan ring_outer $outer
    dict set plan ring_u $uring

    # Pair columns: v runs along x, u along y
    set height 0.0
    set ulength 0.0
    foreach row $pair {
        set height [expr {max($height, [row_height $row])}]
        set ulength [expr {max($ulength, [row_length $row])}]
    }
    set row_gap [rule row_gap]
    set dummy [rule dummy_width]
    set columns {}
    set v [expr {$outer + $dummy + $row_gap}]
    dict set plan dummy_low_v [expr {$outer}]
    foreach row $pair {
        lappend columns [snap $v]
        set v [expr {$v + $height + $row_gap}]
    }
    dict set plan pair_columns $columns
    dict set plan pair_height $height
    dict set plan pair_length $ulength
    dict set plan dummy_high_v [snap $v]
    set pair_right [snap [expr {$v + $dummy + $outer}]]
    dict set plan pair_right $pair_right

    # Bands from the bottom
    set nmos_height [row_height $nmos]
    set bias_height [row_height $bias]
    set channel_gap [rule channel_gap]
    set collector [rule collector]
    set y [expr {$tap + [rule rail_gap]}]
    dict set plan nmos_v0 [snap $y]
    set y [expr {$y + $nmos_height + [rule head_depth] + $channel_gap}]
    dict set plan band_na [snap $y]
    set y [expr {$y + $collector + $channel_gap}]
    dict set plan band_n1 [snap $y]
    set y [expr {$y + $collector + $channel_gap}]
    dict set plan pair_bottom [snap $y]
    dict set plan pair_u0 [snap [expr {$y + $uring}]]
    set y [expr {$y + 2 * $uring + $ulength}]
    dict set plan pair_top [snap $y]
    set y [expr {$y + $channel_gap}]
    dict set plan band_tail [snap $y]
    set y [expr {$y + $collector + $channel_gap + [rule head_depth] + [rule stack_clear]}]
    dict set plan bias_v0 [snap $y]
    set y [expr {$y + $bias_height + [rule rail_gap]}]
    dict set plan vdd_tap [snap $y]
    set y [expr {$y + $tap + [rule well_tap]}]
    dict set plan top [snap $y]

    # Columns from the left; the long n2 and out links run past every row
    set start [expr {$tap + [rule left_margin]}]
    dict set plan nmos_u0 [snap $start]
    dict set plan bias_u0 [snap $start]
    set nmos_right [expr {$start + [row_length $nmos]}]
    set bias_right [expr {$start + [row_length $bias] + [rule well_diff]}]
    set right [expr {max($pair_right, $nmos_right, $bias_right)}]
    set link_n2 [snap [expr {$right + [rule side_gap] + [rule m3_width] / 2.0}]]
    dict set plan link_n2 $link_n2
    dict set plan link_out [snap [expr {$link_n2 + [rule m3_pitch]}]]
    dict set plan right [snap [expr {$link_n2 + [rule m3_pitch] + [rule m3_width] / 2.0}]]
    return $plan
}

proc asaro::layout::footprint {sizes kit} {
    use $kit
    if {[catch {dict size $sizes}] || ![dict exists $sizes device] || ![dict exists $sizes units]} {
        fail "footprint needs the sizes dictionary read by asaro::sizes::read, got '[string range $sizes 0 60]'"
    }
    set plan [plan $sizes $kit]

    # Select implants reach past the p-taps on the left, right and bottom edges
    set implant [rule implant]
    return [list [snap [expr {[dict get $plan right] + 2 * $implant}]] [snap [expr {[dict get $plan top] + $implant}]]]
}
