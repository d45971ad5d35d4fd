# Magic generator of the threshold comparator on SKY130 and SG13G2. It paints the rows
# and bands that footprint.tcl plans, so the drawn box matches the footprint. Run it
# inside Magic with the kit's rc file, the kit in ASARO_KIT (sky130 unless set), the
# sizes file in ASARO_SIZES and the GDS path in ASARO_GDS. Layers are named as in the
# plan (li, mcon, m1 and up), and each kit's rules file maps them onto its Magic layers.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout footprint.tcl]

namespace eval asaro::layout::draw {
    variable frame {0 0 0}
}

# Painting
proc asaro::layout::draw::number {value} {
    return [format %.3f [asaro::layout::snap $value]]
}

# The plan starts at the p-tap edges; the whole drawing moves up and right by
# the implant margin so that the GDS box, implants included, starts at zero.
proc asaro::layout::draw::box_paint {layer x1 y1 x2 y2} {
    set shift [rule implant]
    set left [number [expr {min($x1, $x2) + $shift}]]
    set right [number [expr {max($x1, $x2) + $shift}]]
    set bottom [number [expr {min($y1, $y2) + $shift}]]
    set top [number [expr {max($y1, $y2) + $shift}]]
    if {$left == $right || $bottom == $top} {
        return
    }
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc asaro::layout::draw::global {u v} {
    variable frame
    lassign $frame x0 y0 swap
    if {$swap} {
        return [list [expr {$x0 + $v}] [expr {$y0 + $u}]]
    }
    return [list [expr {$x0 + $u}] [expr {$y0 + $v}]]
}

proc asaro::layout::draw::rect {layer u1 v1 u2 v2} {
    lassign [global $u1 $v1] x1 y1
    lassign [global $u2 $v2] x2 y2
    box_paint $layer $x1 $y1 $x2 $y2
}

proc asaro::layout::draw::rule {name} {
    return [asaro::layout::rule $name]
}

proc asaro::layout::draw::layer {name {part ""}} {
    return [asaro::layout::layer $name $part]
}

# Contact stacks centred on (u, v)
proc asaro::layout::draw::via1_at {u v} {
    set half [expr {[rule via1] / 2.0}]
    rect [layer via1] [expr {$u - $half}] [expr {$v - $half}] [expr {$u + $half}] [expr {$v + $half}]
}

proc asaro::layout::draw::via2_at {u v} {
    set half [expr {[rule via2] / 2.0}]
    rect [layer via2] [expr {$u - $half}] [expr {$v - $half}] [expr {$u + $half}] [expr {$v + $half}]
}

proc asaro::layout::draw::mcon_at {u v} {
    set half [expr {[rule mcon] / 2.0}]
    rect [layer mcon] [expr {$u - $half}] [expr {$v - $half}] [expr {$u + $half}] [expr {$v + $half}]
}

proc asaro::layout::draw::stack_m1_m3 {u v} {
    m1_pad $u $v
    via1_at $u $v
    m2_pad $u $v
    via2_at $u $v
}

proc asaro::layout::draw::m1_pad {u v} {
    set long [rule pad_long]
    set short [rule pad_short]
    rect [layer m1] [expr {$u - $long}] [expr {$v - $short}] [expr {$u + $long}] [expr {$v + $short}]
}

proc asaro::layout::draw::m2_pad {u v} {
    set half [rule landing]
    rect [layer m2] [expr {$u - $half}] [expr {$v - $half}] [expr {$u + $half}] [expr {$v + $half}]
}

# Landing where a track meets an m3 link; on SG13G2 it keeps to the
# track's own height, so that it comes no nearer the next track
proc asaro::layout::draw::track_pad {u v} {
    set long [rule landing]
    set short [rule track_pad]
    rect [layer m2] [expr {$u - $long}] [expr {$v - $short}] [expr {$u + $long}] [expr {$v + $short}]
}

# One row of strips and gates in the current frame. Options: kind (pmos or
# nmos), height (of the row, where the top gate heads start), rail (a net and
# the v its straps run to), tracks (nets that get an m2 track) and reach (for a
# tracked net, the u or the bus whose middle its track is later drawn out to).
proc asaro::layout::draw::row {elements options} {
    set kind [dict get $options kind]
    set diff [layer $kind diff]
    set contact [layer $kind contact]
    set strip [rule strip]
    set half [expr {[rule contact] / 2.0}]
    set strap_half [expr {[rule strap] / 2.0}]
    set height [asaro::layout::row_height $elements]
    if {[dict exists $options height]} {
        set height [dict get $options height]
    }

    # Positions along the row, with each strip's gate neighbours
    set strips {}
    set gates {}
    set u 0.0
    set previous ""
    foreach element $elements {
        set type [dict get $element kind]
        switch $type {
            strip {
                set record [dict create net [dict get $element net] u $u \
                    c [expr {$u + $strip / 2.0}] left "" right ""]
                if {$previous eq "gate"} {
                    set last [expr {[llength $gates] - 1}]
                    dict set record left $last
                    lset gates $last [dict replace [lindex $gates $last] right [llength $strips]]
                }
                lappend strips $record
                set u [expr {$u + $strip}]
            }
            gate {
                set record [dict merge $element [dict create u $u \
                    c [expr {$u + [dict get $element l] / 2.0}] left "" right ""]]
                if {$previous eq "strip"} {
                    set last [expr {[llength $strips] - 1}]
                    dict set record left $last
                    lset strips $last [dict replace [lindex $strips $last] right [llength $gates]]
                }
                lappend gates $record
                set u [expr {$u + [dict get $element l]}]
            }
            gap {
                set u [expr {$u + [rule island_gap]}]
            }
        }
        set previous $type
    }

    # Diffusion strips, notched where a narrower finger meets a wider one
    set index 0
    foreach record $strips {
        set widths {}
        set left_width 0.0
        set right_width 0.0
        if {[dict get $record left] ne ""} {
            set left_width [dict get [lindex $gates [dict get $record left]] w]
            lappend widths $left_width
        }
        if {[dict get $record right] ne ""} {
            set right_width [dict get [lindex $gates [dict get $record right]] w]
            lappend widths $right_width
        }
        set low [tcl::mathfunc::min {*}$widths]
        set high [tcl::mathfunc::max {*}$widths]
        set u [dict get $record u]
        set c [dict get $record c]
        rect $diff $u 0 [expr {$u + $strip}] $low
        if {$high > $low} {
            if {$left_width > $right_width} {
                rect $diff $u $low [expr {$u + $strip - [rule poly_diff]}] $high
            } else {
                rect $diff [expr {$u + [rule poly_diff]}] $low [expr {$u + $strip}] $high
            }
        }

        # Metal over a strip too short for the metals' minimum area grows
        # past the diffusion on the side without gate heads
        set from 0.0
        set to $low
        set short [expr {[rule strap_length] - $low}]
        if {$short > 0} {
            set sides {}
            foreach which {left right} {
                if {[dict get $record $which] ne ""} {
                    lappend sides [dict get [lindex $gates [dict get $record $which]] side]
                }
            }
            switch [lsort -unique $sides] {
                top     { set from [expr {-$short}] }
                bottom  { set to [expr {$low + $short}] }
                {}      { asaro::layout::fail "a $low um strip on [dict get $record net] has no gate beside it" }
                default { asaro::layout::fail "a $low um strip on [dict get $record net] has gate heads on both sides, so its metal cannot grow to [rule strap_length] um" }
            }
        }

        set end [rule contact_end]
        set li_half [expr {[rule strip_li] / 2.0}]
        rect [layer li] [expr {$c - $li_half}] [expr {$from - [rule li_over]}] [expr {$c + $li_half}] [expr {$to + [rule li_over]}]
        rect $contact [expr {$c - $half}] $end [expr {$c + $half}] [expr {$low - $end}]
        set via_low $end
        set via_high [expr {$low - $end}]
        if {$via_high - $via_low < [rule mcon]} {
            set via_low [expr {($low - [rule mcon]) / 2.0}]
            set via_high [expr {$via_low + [rule mcon]}]
        }
        set via_half [expr {[rule mcon] / 2.0}]
        rect [layer mcon] [expr {$c - $via_half}] $via_low [expr {$c + $via_half}] $via_high
        rect [layer m1] [expr {$c - $strap_half}] $from [expr {$c + $strap_half}] $to
        dict set record low $low
        lset strips $index $record
        incr index
    }

    # Gates and their heads
    set depth [rule head_depth]
    foreach record $gates {
        set u [dict get $record u]
        set l [dict get $record l]
        rect $diff $u 0 [expr {$u + $l}] [dict get $record w]
        if {[dict get $record side] eq "bottom"} {
            rect [layer poly] $u [expr {-[rule head_gap]}] [expr {$u + $l}] [expr {[dict get $record w] + [rule endcap]}]
        } else {
            rect [layer poly] $u [expr {-[rule endcap]}] [expr {$u + $l}] [expr {$height + [rule head_gap]}]
        }
    }

    # Consecutive gates of one net, side and head share a bar
    set groups {}
    set current {}
    set key ""
    foreach record $gates {
        set this [list [dict get $record net] [dict get $record side] [dict get $record head]]
        if {$this ne $key || [dict get $record head] eq "tie"} {
            if {[llength $current] > 0} {
                lappend groups $current
            }
            set current {}
            set key $this
        }
        lappend current $record
    }
    if {[llength $current] > 0} {
        lappend groups $current
    }

    set buses {}
    foreach group $groups {
        set first [lindex $group 0]
        set last [lindex $group end]
        set side [dict get $first side]
        set net [dict get $first net]
        set head [dict get $first head]
        if {$side eq "bottom"} {
            set bar_low [expr {-$depth}]
            set bar_high [expr {-[rule head_gap]}]
            set pad_low [expr {-[rule head_contact] - [rule contact]}]
            set pad_high [expr {-[rule head_contact]}]
            set bus_low [expr {-[rule bus_outer]}]
            set bus_high [expr {-[rule bus_inner]}]
        } else {
            set bar_low [expr {$height + [rule head_gap]}]
            set bar_high [expr {$height + $depth}]
            set pad_low [expr {$height + [rule head_contact]}]
            set pad_high [expr {$height + [rule head_contact] + [rule contact]}]
            set bus_low [expr {$height + [rule bus_inner]}]
            set bus_high [expr {$height + [rule bus_outer]}]
        }
        rect [layer poly] [dict get $first u] $bar_low [expr {[dict get $last u] + [dict get $last l]}] $bar_high

        # Contact places: on each wide gate, between pairs of narrow ones
        set places {}
        set pending {}
        foreach record $group {
            if {[dict get $record l] >= [rule wide_gate]} {
                lappend places [dict get $record c]
            } elseif {[llength $pending] == 0} {
                set pending $record
            } else {
                lappend places [expr {([dict get $pending c] + [dict get $record c]) / 2.0}]
                set pending {}
            }
        }
        if {[llength $pending] > 0} {
            lappend places [dict get $pending c]
        }

        set bar_half [expr {[rule narrow_bar] / 2.0}]
        set pad_half [rule pad_half]
        set rim [rule pad_rim]
        foreach place $places {
            rect [layer poly] [expr {$place - $bar_half}] $bar_low [expr {$place + $bar_half}] $bar_high
            rect [layer li] [expr {$place - $pad_half}] [expr {$pad_low - $rim}] [expr {$place + $pad_half}] [expr {$pad_high + $rim}]
            rect [layer polycontact] [expr {$place - $half}] $pad_low [expr {$place + $half}] $pad_high
            if {$head eq "bus"} {
                mcon_at $place [expr {($pad_low + $pad_high) / 2.0}]
            }
        }

        if {$head eq "bus"} {
            set from [expr {[tcl::mathfunc::min {*}$places] - $half - [rule m1_end]}]
            set to [expr {[tcl::mathfunc::max {*}$places] + $half + [rule m1_end]}]
            if {[dict exists $buses "$side $net"]} {
                lassign [dict get $buses "$side $net"] old_from old_to
                set from [expr {min($from, $old_from)}]
                set to [expr {max($to, $old_to)}]
            }
            dict set buses "$side $net" [list $from $to $bus_low $bus_high]
        } elseif {$head eq "tie"} {
            # Tie a dummy gate to its neighbouring strip, the outer one first
            set choices {}
            foreach which {left right} {
                set neighbour [dict get $first $which]
                if {$neighbour ne "" && [dict get [lindex $strips $neighbour] net] eq $net} {
                    set outer [expr {[dict get [lindex $strips $neighbour] $which] eq ""}]
                    lappend choices [list $outer $neighbour]
                }
            }
            if {[llength $choices] == 0} {
                asaro::layout::fail "dummy gate on $net has no strip of its own net beside it"
            }
            set neighbour [lindex [lsort -decreasing -integer -index 0 $choices] 0 1]
            set strip [lindex $strips $neighbour]
            set c [dict get $strip c]
            set place [lindex $places 0]
            rect [layer li] [expr {min($c - $half, $place - $pad_half)}] [expr {$pad_low - $rim}] \
                [expr {max($c + $half, $place + $pad_half)}] [expr {$pad_high + $rim}]
            if {$side eq "bottom"} {
                rect [layer li] [expr {$c - $half}] $pad_low [expr {$c + $half}] 0
            } else {
                rect [layer li] [expr {$c - $half}] [dict get $strip low] [expr {$c + $half}] $pad_high
            }
        }
    }
    dict for {name bus} $buses {
        lassign $bus from to low high
        rect [layer m1] $from $low $to $high
    }

    # Straps that reach the rail or the gate bus of their own net
    foreach record $strips {
        set net [dict get $record net]
        set c [dict get $record c]
        set low [dict get $record low]
        if {[dict exists $options rail] && [dict get $options rail net] eq $net} {
            set rail_v [dict get $options rail v]
            if {$rail_v > 0} {
                rect [layer m1] [expr {$c - $strap_half}] $low [expr {$c + $strap_half}] $rail_v
            } else {
                rect [layer m1] [expr {$c - $strap_half}] $rail_v [expr {$c + $strap_half}] 0
            }
        }
        foreach side {top bottom} {
            if {![dict exists $buses "$side $net"]} {
                continue
            }
            lassign [dict get $buses "$side $net"] from to bus_low bus_high
            if {$c < $from || $c > $to} {
                continue
            }
            if {$side eq "top"} {
                rect [layer m1] [expr {$c - $strap_half}] $low [expr {$c + $strap_half}] $bus_high
            } else {
                rect [layer m1] [expr {$c - $strap_half}] $bus_low [expr {$c + $strap_half}] 0
            }
        }
    }

    # m2 tracks, the nets with the shortest strips nearest the edge
    set tracks {}
    set width [rule track]
    if {[dict exists $options track_width]} {
        set width [dict get $options track_width]
    }
    set reach {}
    if {[dict exists $options reach]} {
        set reach [dict get $options reach]
    }
    set wanted {}
    foreach net [dict get $options tracks] {
        set places {}
        set limit 1e9
        foreach record $strips {
            if {[dict get $record net] eq $net} {
                lappend places [dict get $record c]
                set limit [expr {min($limit, [dict get $record low])}]
            }
        }
        if {[llength $places] == 0} {
            asaro::layout::fail "row has no strip on $net for its track"
        }
        set from [expr {[tcl::mathfunc::min {*}$places] - [rule via1] / 2.0 - [rule m2_end]}]
        set to [expr {[tcl::mathfunc::max {*}$places] + [rule via1] / 2.0 + [rule m2_end]}]
        set span [list $from $to]
        if {[dict exists $reach $net]} {
            set target [dict get $reach $net]
            if {![string is double -strict $target]} {
                lassign [dict get $buses $target] bus_from bus_to
                set target [expr {($bus_from + $bus_to) / 2.0}]
            }
            set span [list [expr {min($from, $target - [rule landing])}] [expr {max($to, $target + [rule landing])}]]
        }
        lappend wanted [list $limit [dict create net $net limit $limit places $places from $from to $to span $span]]
    }
    set sorted {}
    foreach entry [lsort -real -index 0 $wanted] {
        lappend sorted [lindex $entry 1]
    }

    # A level for each track; where the row is too narrow for that, tracks
    # whose spans stay apart share a level
    set levels {}
    foreach track $sorted {
        lappend levels [list $track]
    }
    if {[catch {track_levels $levels $width} bands options]} {
        if {![string match "layout: no room for the track levels*" $bands]} {
            return -options $options $bands
        }
        set levels [pack_tracks $sorted]
        set bands [track_levels $levels $width]
    }

    foreach level $levels band $bands {
        lassign $band low high center
        foreach track $level {
            foreach place [dict get $track places] {
                via1_at $place $center
            }
            set from [dict get $track from]
            set to [dict get $track to]
            rect [layer m2] $from $low $to $high
            dict set tracks [dict get $track net] [list $from $to $low $high $center]
        }
    }

    variable frame
    return [dict create frame $frame strips $strips gates $gates buses $buses tracks $tracks \
        height $height length [asaro::layout::row_length $elements]]
}

# Bands {low high centre} of the track levels from the strip edge up. Each
# level takes the full width unless the levels above it would not fit.
proc asaro::layout::draw::track_levels {levels width} {
    set limits {}
    foreach level $levels {
        set limit 1e9
        foreach track $level {
            set limit [expr {min($limit, [dict get $track limit])}]
        }
        lappend limits $limit
    }
    set edge [rule track_edge]
    set spacing [rule track_gap]
    set grid [rule grid]
    set bands {}
    set v $edge
    for {set index 0} {$index < [llength $levels]} {incr index} {
        set size $width
        for {set later $index} {$later < [llength $levels]} {incr later} {
            set count [expr {$later - $index + 1}]
            set room [expr {[lindex $limits $later] - $edge - $v - ($count - 1) * $spacing}]
            set size [expr {min($size, $room / $count)}]
        }
        if {$size < [rule via1]} {
            set nets {}
            foreach level $levels {
                set names {}
                foreach track $level {
                    lappend names [dict get $track net]
                }
                lappend nets [join $names {, }]
            }
            asaro::layout::fail "no room for the track levels [join $nets { / }] over strips of [join $limits { / }] um"
        }
        set low $v
        set high [expr {floor(($v + $size) / $grid + 1e-6) * $grid}]
        lappend bands [list $low $high [asaro::layout::snap [expr {($low + $high) / 2.0}]]]
        set v [expr {$high + $spacing}]
    }
    return $bands
}

# Each track on the lowest level where it keeps the track spacing from every
# span already there, the span running out to the link the track meets later
proc asaro::layout::draw::pack_tracks {wanted} {
    set gap [rule track_gap]
    set levels {}
    foreach track $wanted {
        lassign [dict get $track span] from to
        set placed 0
        for {set index 0} {$index < [llength $levels] && !$placed} {incr index} {
            set apart 1
            foreach other [lindex $levels $index] {
                lassign [dict get $other span] other_from other_to
                if {$from < $other_to + $gap && $other_from < $to + $gap} {
                    set apart 0
                }
            }
            if {$apart} {
                lset levels $index [concat [lindex $levels $index] [list $track]]
                set placed 1
            }
        }
        if {!$placed} {
            lappend levels [list $track]
        }
    }
    return $levels
}

# Frame helpers for rows already drawn
proc asaro::layout::draw::with_frame {info script} {
    variable frame
    set saved $frame
    set frame [dict get $info frame]
    uplevel 1 $script
    set frame $saved
}

proc asaro::layout::draw::track_to {info net u} {
    lassign [dict get $info tracks $net] from to low high
    with_frame $info {
        rect [layer m2] [expr {min($from, $u - [rule landing])}] $low [expr {max($to, $u + [rule landing])}] $high
    }
}

proc asaro::layout::draw::bus_to {info key u} {
    lassign [dict get $info buses $key] from to low high
    with_frame $info {
        rect [layer m1] [expr {min($from, $u - [rule pad_long])}] $low [expr {max($to, $u + [rule pad_long])}] $high
    }
}

proc asaro::layout::draw::bus_middle {info key} {
    lassign [dict get $info buses $key] from to
    return [expr {($from + $to) / 2.0}]
}

# Tap strip along x with contacts, li and an m1 rail
proc asaro::layout::draw::tap_strip {kind x1 y1 x2 y2} {
    set inset [rule tap_contact]
    set li_inset [rule tap_li]
    set via_inset [rule tap_via]
    box_paint [layer $kind tap] $x1 $y1 $x2 $y2
    box_paint [layer li] $x1 [expr {$y1 + $li_inset}] $x2 [expr {$y2 - $li_inset}]
    box_paint [layer $kind tapcontact] [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    box_paint [layer mcon] [expr {$x1 + $via_inset}] [expr {$y1 + $via_inset}] [expr {$x2 - $via_inset}] [expr {$y2 - $via_inset}]
    box_paint [layer m1] $x1 $y1 $x2 $y2
}

# Closed tap ring; contacts along x stop short of the corners
proc asaro::layout::draw::tap_ring {kind x1 y1 x2 y2} {
    set tap [rule tap_width]
    set inset [rule tap_contact]
    set clear [expr {$tap + [rule contact]}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $tap}] $x1 [expr {$y2 - $tap}] $x2 $y2] {
        box_paint [layer $kind tap] $a $b $c $d
        box_paint [layer li] $a $b $c $d
        box_paint [layer $kind tapcontact] [expr {$a + $clear}] [expr {$b + $inset}] [expr {$c - $clear}] [expr {$d - $inset}]
    }
    foreach {a b c d} [list $x1 $y1 [expr {$x1 + $tap}] $y2 [expr {$x2 - $tap}] $y1 $x2 $y2] {
        box_paint [layer $kind tap] $a $b $c $d
        box_paint [layer li] $a $b $c $d
        box_paint [layer $kind tapcontact] [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
    }
}

proc asaro::layout::draw::pin {name layer x1 y1 x2 y2 index} {
    set shift [rule implant]
    box values [number [expr {$x1 + $shift}]]um [number [expr {$y1 + $shift}]]um \
        [number [expr {$x2 + $shift}]]um [number [expr {$y2 + $shift}]]um
    label $name c $layer
    uplevel #0 [list port make $index]
}

proc asaro::layout::draw::comparator {plan} {
    variable frame
    set list [dict get $plan list]
    set tap [rule tap_width]
    set right [dict get $plan right]
    set supply [dict get [asaro::layout::by_name $list MB] s]
    set ground [dict get [asaro::layout::by_name $list MN1] s]
    set common [dict get [asaro::layout::by_name $list MP1] s]
    set input_a [dict get [asaro::layout::by_name $list MP1] g]
    set input_b [dict get [asaro::layout::by_name $list MP2] g]
    set drain_a [dict get [asaro::layout::by_name $list MP1] d]
    set drain_b [dict get [asaro::layout::by_name $list MP2] d]
    set stage [asaro::layout::by_name $list MN3]
    set second [dict get $stage d]
    set bias [dict get [asaro::layout::by_name $list MB] g]
    set output [dict get [asaro::layout::by_name $list MN4] d]
    set pull_up [dict get [asaro::layout::by_name $list MP4] s]

    # NMOS row on the ground rail
    tap_strip nmos 0 0 $right $tap
    set nmos_v0 [dict get $plan nmos_v0]
    set nmos_u0 [dict get $plan nmos_u0]
    set frame [list $nmos_u0 $nmos_v0 0]
    set nmos [row [dict get $plan nmos] [dict create kind nmos \
        rail [dict create net $ground v [expr {$tap - $nmos_v0}]] \
        tracks [list $output $drain_b $second] \
        reach [dict create $drain_b "top $drain_b" \
            $second [expr {[dict get $plan link_n2] - $nmos_u0}] \
            $output [expr {[dict get $plan link_out] - $nmos_u0}]]]]

    # PMOS row under the supply rail, in its own well
    set bias_v0 [dict get $plan bias_v0]
    set bias_u0 [dict get $plan bias_u0]
    set vdd_tap [dict get $plan vdd_tap]
    set frame [list $bias_u0 $bias_v0 0]
    set bias_tracks [list $output $common $second]
    set pull_up_strips 0
    foreach element [dict get $plan bias] {
        if {[dict get $element kind] eq "strip" && [dict get $element net] eq $pull_up} {
            incr pull_up_strips
        }
    }
    if {$pull_up_strips > 1} {
        lappend bias_tracks $pull_up
    }
    set pmos [row [dict get $plan bias] [dict create kind pmos \
        rail [dict create net $supply v [expr {$vdd_tap + $tap - $bias_v0}]] tracks $bias_tracks \
        reach [dict create \
            $second [expr {[dict get $plan link_n2] - $bias_u0}] \
            $output [expr {[dict get $plan link_out] - $bias_u0}]]]]
    set bias_right [expr {$bias_u0 + [dict get $pmos length]}]
    tap_strip pmos $bias_u0 $vdd_tap $bias_right [expr {$vdd_tap + $tap}]
    box_paint [layer nwell] [expr {$bias_u0 - [rule well_diff]}] [expr {$bias_v0 - [rule well_diff]}] \
        [expr {$bias_right + [rule well_diff]}] [dict get $plan top]

    # Input pair: rows stacked along x, fingers along y
    set u0 [dict get $plan pair_u0]
    set height [dict get $plan pair_height]
    set length [dict get $plan pair_length]
    set pair_rows {}
    foreach row [dict get $plan pair] column [dict get $plan pair_columns] {
        set frame [list $column $u0 1]
        lappend pair_rows [row $row [dict create kind pmos height $height \
            tracks [list $common $drain_a $drain_b] track_width [rule pair_track]]]
    }
    set frame [list [dict get $plan dummy_low_v] $u0 1]
    row [dict get $plan dummy_low] [dict create kind pmos tracks {}]
    set frame [list [dict get $plan dummy_high_v] $u0 1]
    row [dict get $plan dummy_high] [dict create kind pmos tracks {}]
    set frame {0 0 0}

    # Rings: n-tap on the pair's own well, p-tap outside
    set pair_right [dict get $plan pair_right]
    set bottom [dict get $plan pair_bottom]
    set top [dict get $plan pair_top]
    tap_ring nmos 0 $bottom $pair_right $top
    set inset [expr {$tap + [rule ptap_well]}]
    box_paint [layer nwell] $inset [expr {$bottom + $inset}] [expr {$pair_right - $inset}] [expr {$top - $inset}]
    set inset [expr {$inset + [rule well_tap]}]
    set ring_x1 $inset
    set ring_y1 [expr {$bottom + $inset}]
    set ring_x2 [expr {$pair_right - $inset}]
    set ring_y2 [expr {$top - $inset}]
    tap_ring pmos $ring_x1 $ring_y1 $ring_x2 $ring_y2

    # li from the n-tap ring over the dummies and row ends
    set half [expr {[rule contact] / 2.0}]
    set edge [expr {[rule strip] / 2.0 + $half}]
    set inner [expr {$ring_x1 + $tap - [rule tap_contact]}]
    box_paint [layer li] $inner [expr {$ring_y1 + $tap}] [expr {$ring_x2 - $tap}] [expr {$u0 + $edge}]
    box_paint [layer li] $inner [expr {$u0 + $length - $edge}] [expr {$ring_x2 - $tap}] [expr {$ring_y2 - $tap}]
    box_paint [layer li] [expr {$ring_x1 + $tap}] $ring_y1 \
        [expr {[dict get $plan dummy_low_v] + [rule dummy_width] + [rule li_over]}] $ring_y2
    box_paint [layer li] [expr {[dict get $plan dummy_high_v] - [rule li_over]}] $ring_y1 [expr {$ring_x2 - $tap}] $ring_y2

    # Ground link from the p-tap ring down to the rail
    box_paint [layer mcon] [rule tap_via] [expr {$bottom + $tap + [rule contact]}] \
        [expr {$tap - [rule tap_via]}] [expr {$top - $tap - [rule contact]}]
    box_paint [layer m1] 0 0 $tap $top

    # Pair tracks and gate buses out to the collectors
    set band_na [dict get $plan band_na]
    set band_n1 [dict get $plan band_n1]
    set band_tail [dict get $plan band_tail]
    set collector [rule collector]
    set ring_middle [expr {$ring_y2 - $tap / 2.0}]
    set spans [dict create]
    foreach info $pair_rows {
        lassign [dict get $info frame] column
        foreach {net target} [list $drain_a $band_na $drain_b $band_n1 $common [expr {$band_tail + $collector}]] {
            lassign [dict get $info tracks $net] from to low high center
            set x1 [expr {$column + $low}]
            set x2 [expr {$column + $high}]
            set xc [expr {$column + $center}]
            if {$net eq $common} {
                box_paint [layer m2] $x1 [expr {$u0 + $from}] $x2 $target
                mcon_at $xc $ring_middle
                m1_pad $xc $ring_middle
                via1_at $xc $ring_middle
            } else {
                box_paint [layer m2] $x1 $target $x2 [expr {$u0 + $to}]
            }
            if {$net eq $drain_b} {
                via2_at $xc [expr {$band_n1 + $collector / 2.0}]
            }
            dict lappend spans $net $x1 $x2
        }
        foreach {key target} [list "top $input_a" [expr {$band_tail + $collector}] "bottom $input_b" $band_n1] {
            lassign [dict get $info buses $key] from to low high
            set x1 [expr {$column + $low}]
            set x2 [expr {$column + $high}]
            if {[string match top* $key]} {
                box_paint [layer m1] $x1 [expr {$u0 + $from}] $x2 $target
            } else {
                box_paint [layer m1] $x1 $target $x2 [expr {$u0 + $to}]
            }
            dict lappend spans $key $x1 $x2
        }
    }
    set frame {0 0 0}

    # Links between the bands
    set link_na [expr {[lindex [dict get $nmos frame] 0] + [bus_middle $nmos "top $drain_a"]}]
    set link_n1 [expr {[lindex [dict get $nmos frame] 0] + [bus_middle $nmos "top $drain_b"]}]
    set tail_places {}
    foreach record [dict get $pmos strips] {
        if {[dict get $record net] eq $common} {
            lappend tail_places [dict get $record c]
        }
    }
    set link_tail [expr {$bias_u0 + [lindex $tail_places [expr {[llength $tail_places] / 2}]]}]
    set link_n2 [dict get $plan link_n2]
    set link_out [dict get $plan link_out]
    set m3_half [expr {[rule m3_width] / 2.0}]
    set landing [rule landing]

    # Collectors
    set link_half [rule link]
    set xs [concat [dict get $spans $drain_a] [expr {$link_na - $link_half}] [expr {$link_na + $link_half}]]
    box_paint [layer m2] [tcl::mathfunc::min {*}$xs] $band_na [tcl::mathfunc::max {*}$xs] [expr {$band_na + $collector}]
    set xs [concat [dict get $spans $drain_b] [expr {$link_n1 - $m3_half}] [expr {$link_n1 + $m3_half}]]
    box_paint [layer m3] [tcl::mathfunc::min {*}$xs] $band_n1 [tcl::mathfunc::max {*}$xs] [expr {$band_n1 + $collector}]
    set xs [dict get $spans "bottom $input_b"]
    set inn_box [list [tcl::mathfunc::min {*}$xs] $band_n1 [tcl::mathfunc::max {*}$xs] [expr {$band_n1 + $collector}]]
    box_paint [layer m1] {*}$inn_box
    set xs [concat [dict get $spans $common] [expr {$link_tail - $link_half}] [expr {$link_tail + $link_half}]]
    box_paint [layer m2] [tcl::mathfunc::min {*}$xs] $band_tail [tcl::mathfunc::max {*}$xs] [expr {$band_tail + $collector}]
    set xs [dict get $spans "top $input_a"]
    set inp_box [list [tcl::mathfunc::min {*}$xs] $band_tail [tcl::mathfunc::max {*}$xs] [expr {$band_tail + $collector}]]
    box_paint [layer m1] {*}$inp_box

    # na: m2 from its collector down onto the mirror gate bus
    lassign [dict get $nmos buses "top $drain_a"] from to low high
    set bus_center [expr {$nmos_v0 + ($low + $high) / 2.0}]
    box_paint [layer m2] [expr {$link_na - $link_half}] [expr {$bus_center - $landing}] [expr {$link_na + $link_half}] [expr {$band_na + $collector}]
    via1_at $link_na $bus_center
    m1_pad $link_na $bus_center

    # n1: m3 from its collector to the second-stage gates and the MN2 drains
    lassign [dict get $nmos tracks $drain_b] from to low high center
    track_to $nmos $drain_b [expr {$link_n1 - $nmos_u0}]
    set track_n1 [expr {$nmos_v0 + $center}]
    box_paint [layer m3] [expr {$link_n1 - $m3_half}] [expr {$track_n1 - $landing}] [expr {$link_n1 + $m3_half}] [expr {$band_n1 + $collector}]
    via2_at $link_n1 $track_n1
    lassign [dict get $nmos buses "top $drain_b"] from to low high
    set bus_center [expr {$nmos_v0 + ($low + $high) / 2.0}]
    stack_m1_m3 $link_n1 $bus_center

    # tail: m3 from the tail units down to the pair's collector
    lassign [dict get $pmos tracks $common] from to low high center
    set track_tail [expr {$bias_v0 + $center}]
    box_paint [layer m3] [expr {$link_tail - $m3_half}] [expr {$band_tail + $collector / 2.0 - $landing}] \
        [expr {$link_tail + $m3_half}] [expr {$track_tail + $landing}]
    via2_at $link_tail $track_tail
    via2_at $link_tail [expr {$band_tail + $collector / 2.0}]

    # n2 and out: m3 down the right side
    set ends {}
    foreach {info v0} [list $nmos $nmos_v0 $pmos $bias_v0] {
        set row_u0 [lindex [dict get $info frame] 0]
        foreach {net link} [list $second $link_n2 $output $link_out] {
            track_to $info $net [expr {$link - $row_u0}]
            set center [lindex [dict get $info tracks $net] 4]
            track_pad $link [expr {$v0 + $center}]
            via2_at $link [expr {$v0 + $center}]
            dict lappend ends $net [expr {$v0 + $center}]
        }
        set side [expr {$info eq $nmos ? "top" : "bottom"}]
        bus_to $info "$side $second" [expr {$link_n2 - $row_u0}]
        lassign [dict get $info buses "$side $second"] from to low high
        set bus_center [expr {$v0 + ($low + $high) / 2.0}]
        stack_m1_m3 $link_n2 $bus_center
        dict lappend ends $second $bus_center
    }
    foreach {net link} [list $second $link_n2 $output $link_out] {
        set ys [dict get $ends $net]
        box_paint [layer m3] [expr {$link - $m3_half}] [expr {[tcl::mathfunc::min {*}$ys] - $landing}] \
            [expr {$link + $m3_half}] [expr {[tcl::mathfunc::max {*}$ys] + $landing}]
    }

    # Ports
    set ibias_bus [dict get $pmos buses "bottom $bias"]
    lassign $ibias_bus from to low high
    set m1 [layer m1]
    pin $supply $m1 $bias_u0 $vdd_tap $bias_right [expr {$vdd_tap + $tap}] 1
    pin $ground $m1 0 0 $right $tap 2
    pin $input_a $m1 {*}$inp_box 3
    pin $input_b $m1 {*}$inn_box 4
    pin $bias $m1 [expr {$bias_u0 + $from}] [expr {$bias_v0 + $low}] [expr {$bias_u0 + $to}] [expr {$bias_v0 + $high}] 5
    set ys [dict get $ends $output]
    pin $output [layer m3] [expr {$link_out - $m3_half}] [tcl::mathfunc::min {*}$ys] [expr {$link_out + $m3_half}] [tcl::mathfunc::max {*}$ys] 6
}

# Inputs and outputs
set kit sky130
if {[info exists ::env(ASARO_KIT)] && $::env(ASARO_KIT) ne ""} {
    set kit $::env(ASARO_KIT)
}
set sizes_path [file join $root designs threshold_comparator $kit sizes.tcl]
set gds_path [file join $root build $kit threshold_comparator.gds]
if {[info exists ::env(ASARO_SIZES)] && $::env(ASARO_SIZES) ne ""} {
    set sizes_path $::env(ASARO_SIZES)
}
if {[info exists ::env(ASARO_GDS)] && $::env(ASARO_GDS) ne ""} {
    set gds_path $::env(ASARO_GDS)
}

set status [catch {
    asaro::layout::use $kit
    set sizes [asaro::sizes::read $sizes_path $kit]
    set plan [asaro::layout::plan $sizes $kit]
    if {[tech name] ne [asaro::layout::table technology]} {
        asaro::layout::fail "kit $kit needs Magic's [asaro::layout::table technology] technology, but [tech name] is loaded"
    }
    file mkdir [file dirname $gds_path]

    drc off
    load threshold_comparator -silent
    box values -1000um -1000um 1000um 1000um
    erase *
    erase labels
    asaro::layout::draw::comparator $plan
    cd [file dirname $gds_path]
    save threshold_comparator
    gds write [file tail $gds_path]
    puts "threshold_comparator: wrote $gds_path, footprint [join [asaro::layout::footprint $sizes $kit] { x }] um"
} message]
if {$status} {
    puts stderr "threshold_comparator: $message"
    exit 1
}
quit -noprompt
