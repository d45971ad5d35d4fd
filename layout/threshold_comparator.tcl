# Magic generator of the threshold comparator layout on SKY130.
#
# Every device is painted from the kit's Magic layers: gates are poly over
# diffusion, strips of shared diffusion carry contacts and a metal1 strap, and
# each row gets metal2 tracks for the nets that leave it. The rows and bands
# come from the plan in footprint.tcl, so the drawn box matches the footprint.
# Run inside Magic with the sky130A rc file; the sizes file and the GDS path
# come from ASARO_SIZES and ASARO_GDS.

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

# One row of strips and gates in the current frame. Options: kind (pmos or
# nmos), height (of the row, where the top gate heads start), rail (a net and
# the v its straps run to) and tracks (nets that get a metal2 track).
proc asaro::layout::draw::row {elements options} {
    set kind [dict get $options kind]
    set diff [layer $kind diff]
    set contact [layer $kind contact]
    set strip [rule strip]
    set half [expr {[rule contact] / 2.0}]
    set strapHalf [expr {[rule strap] / 2.0}]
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
        set leftWidth 0.0
        set rightWidth 0.0
        if {[dict get $record left] ne ""} {
            set leftWidth [dict get [lindex $gates [dict get $record left]] w]
            lappend widths $leftWidth
        }
        if {[dict get $record right] ne ""} {
            set rightWidth [dict get [lindex $gates [dict get $record right]] w]
            lappend widths $rightWidth
        }
        set low [tcl::mathfunc::min {*}$widths]
        set high [tcl::mathfunc::max {*}$widths]
        set u [dict get $record u]
        set c [dict get $record c]
        rect $diff $u 0 [expr {$u + $strip}] $low
        if {$high > $low} {
            if {$leftWidth > $rightWidth} {
                rect $diff $u $low [expr {$u + $strip - [rule poly_diff]}] $high
            } else {
                rect $diff [expr {$u + [rule poly_diff]}] $low [expr {$u + $strip}] $high
            }
        }
        set end [rule contact_end]
        rect [layer li] [expr {$c - $half}] [expr {-[rule li_over]}] [expr {$c + $half}] [expr {$low + [rule li_over]}]
        rect $contact [expr {$c - $half}] $end [expr {$c + $half}] [expr {$low - $end}]
        rect [layer mcon] [expr {$c - $half}] $end [expr {$c + $half}] [expr {$low - $end}]
        rect [layer m1] [expr {$c - $strapHalf}] 0 [expr {$c + $strapHalf}] $low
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
            set barLow [expr {-$depth}]
            set barHigh [expr {-[rule head_gap]}]
            set padLow [expr {-[rule head_contact] - [rule contact]}]
            set padHigh [expr {-[rule head_contact]}]
            set busLow [expr {-[rule bus_outer]}]
            set busHigh [expr {-[rule bus_inner]}]
        } else {
            set barLow [expr {$height + [rule head_gap]}]
            set barHigh [expr {$height + $depth}]
            set padLow [expr {$height + [rule head_contact]}]
            set padHigh [expr {$height + [rule head_contact] + [rule contact]}]
            set busLow [expr {$height + [rule bus_inner]}]
            set busHigh [expr {$height + [rule bus_outer]}]
        }
        rect [layer poly] [dict get $first u] $barLow [expr {[dict get $last u] + [dict get $last l]}] $barHigh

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

        set barHalf [expr {[rule narrow_bar] / 2.0}]
        set padHalf [rule pad_half]
        foreach place $places {
            rect [layer poly] [expr {$place - $barHalf}] $barLow [expr {$place + $barHalf}] $barHigh
            rect [layer li] [expr {$place - $padHalf}] $padLow [expr {$place + $padHalf}] $padHigh
            rect [layer polycontact] [expr {$place - $half}] $padLow [expr {$place + $half}] $padHigh
            if {$head eq "bus"} {
                rect [layer mcon] [expr {$place - $half}] $padLow [expr {$place + $half}] $padHigh
            }
        }

        if {$head eq "bus"} {
            set from [expr {[tcl::mathfunc::min {*}$places] - $half - [rule m1_end]}]
            set to [expr {[tcl::mathfunc::max {*}$places] + $half + [rule m1_end]}]
            if {[dict exists $buses "$side $net"]} {
                lassign [dict get $buses "$side $net"] oldFrom oldTo
                set from [expr {min($from, $oldFrom)}]
                set to [expr {max($to, $oldTo)}]
            }
            dict set buses "$side $net" [list $from $to $busLow $busHigh]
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
            rect [layer li] [expr {min($c - $half, $place - $padHalf)}] $padLow \
                [expr {max($c + $half, $place + $padHalf)}] $padHigh
            if {$side eq "bottom"} {
                rect [layer li] [expr {$c - $half}] $padLow [expr {$c + $half}] 0
            } else {
                rect [layer li] [expr {$c - $half}] [dict get $strip low] [expr {$c + $half}] $padHigh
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
            set railV [dict get $options rail v]
            if {$railV > 0} {
                rect [layer m1] [expr {$c - $strapHalf}] $low [expr {$c + $strapHalf}] $railV
            } else {
                rect [layer m1] [expr {$c - $strapHalf}] $railV [expr {$c + $strapHalf}] 0
            }
        }
        foreach side {top bottom} {
            if {![dict exists $buses "$side $net"]} {
                continue
            }
            lassign [dict get $buses "$side $net"] from to busLow busHigh
            if {$c < $from || $c > $to} {
                continue
            }
            if {$side eq "top"} {
                rect [layer m1] [expr {$c - $strapHalf}] $low [expr {$c + $strapHalf}] $busHigh
            } else {
                rect [layer m1] [expr {$c - $strapHalf}] $busLow [expr {$c + $strapHalf}] 0
            }
        }
    }

    # Metal2 tracks, the nets with the shortest strips nearest the edge
    set tracks {}
    set width [rule track]
    if {[dict exists $options track_width]} {
        set width [dict get $options track_width]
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
        lappend wanted [list $net $limit $places]
    }

    # Each track takes the full width unless the tracks above it would not fit
    set wanted [lsort -real -index 1 $wanted]
    set edge [rule track_edge]
    set spacing [rule track_gap]
    set v $edge
    for {set index 0} {$index < [llength $wanted]} {incr index} {
        lassign [lindex $wanted $index] net limit places
        set size $width
        for {set later $index} {$later < [llength $wanted]} {incr later} {
            set count [expr {$later - $index + 1}]
            set room [expr {[lindex $wanted $later 1] - $edge - $v - ($count - 1) * $spacing}]
            set size [expr {min($size, $room / $count)}]
        }
        if {$size < [rule via1]} {
            asaro::layout::fail "no room for the $net track over strips of $limit um"
        }
        set grid [rule grid]
        set low $v
        set high [expr {floor(($v + $size) / $grid + 1e-6) * $grid}]
        set center [asaro::layout::snap [expr {($low + $high) / 2.0}]]
        foreach place $places {
            via1_at $place $center
        }
        set from [expr {[tcl::mathfunc::min {*}$places] - [rule via1] / 2.0 - [rule m2_end]}]
        set to [expr {[tcl::mathfunc::max {*}$places] + [rule via1] / 2.0 + [rule m2_end]}]
        rect [layer m2] $from $low $to $high
        dict set tracks $net [list $from $to $low $high $center]
        set v [expr {$high + $spacing}]
    }

    variable frame
    return [dict create frame $frame strips $strips gates $gates buses $buses tracks $tracks \
        height $height length [asaro::layout::row_length $elements]]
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

# Tap strip along x with contacts, local interconnect and a metal1 rail
proc asaro::layout::draw::tap_strip {kind x1 y1 x2 y2} {
    set inset [rule tap_contact]
    box_paint [layer $kind tap] $x1 $y1 $x2 $y2
    box_paint [layer li] $x1 [expr {$y1 + $inset}] $x2 [expr {$y2 - $inset}]
    box_paint [layer $kind tapcontact] [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    box_paint [layer mcon] [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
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
    set inputA [dict get [asaro::layout::by_name $list MP1] g]
    set inputB [dict get [asaro::layout::by_name $list MP2] g]
    set drainA [dict get [asaro::layout::by_name $list MP1] d]
    set drainB [dict get [asaro::layout::by_name $list MP2] d]
    set stage [asaro::layout::by_name $list MN3]
    set second [dict get $stage d]
    set bias [dict get [asaro::layout::by_name $list MB] g]
    set output [dict get [asaro::layout::by_name $list MN4] d]
    set pullUp [dict get [asaro::layout::by_name $list MP4] s]

    # NMOS row on the ground rail
    tap_strip nmos 0 0 $right $tap
    set nmosV0 [dict get $plan nmos_v0]
    set frame [list [dict get $plan nmos_u0] $nmosV0 0]
    set nmos [row [dict get $plan nmos] [dict create kind nmos \
        rail [dict create net $ground v [expr {$tap - $nmosV0}]] \
        tracks [list $output $drainB $second]]]

    # PMOS row under the supply rail, in its own well
    set biasV0 [dict get $plan bias_v0]
    set biasU0 [dict get $plan bias_u0]
    set vddTap [dict get $plan vdd_tap]
    set frame [list $biasU0 $biasV0 0]
    set biasTracks [list $output $common $second]
    set pullUpStrips 0
    foreach element [dict get $plan bias] {
        if {[dict get $element kind] eq "strip" && [dict get $element net] eq $pullUp} {
            incr pullUpStrips
        }
    }
    if {$pullUpStrips > 1} {
        lappend biasTracks $pullUp
    }
    set pmos [row [dict get $plan bias] [dict create kind pmos \
        rail [dict create net $supply v [expr {$vddTap + $tap - $biasV0}]] tracks $biasTracks]]
    set biasRight [expr {$biasU0 + [dict get $pmos length]}]
    tap_strip pmos $biasU0 $vddTap $biasRight [expr {$vddTap + $tap}]
    box_paint [layer nwell] [expr {$biasU0 - [rule well_diff]}] [expr {$biasV0 - [rule well_diff]}] \
        [expr {$biasRight + [rule well_diff]}] [dict get $plan top]

    # Input pair: rows stacked along x, fingers along y
    set u0 [dict get $plan pair_u0]
    set height [dict get $plan pair_height]
    set length [dict get $plan pair_length]
    set pairRows {}
    foreach row [dict get $plan pair] column [dict get $plan pair_columns] {
        set frame [list $column $u0 1]
        lappend pairRows [row $row [dict create kind pmos height $height \
            tracks [list $common $drainA $drainB] track_width [rule pair_track]]]
    }
    set frame [list [dict get $plan dummy_low_v] $u0 1]
    row [dict get $plan dummy_low] [dict create kind pmos tracks {}]
    set frame [list [dict get $plan dummy_high_v] $u0 1]
    row [dict get $plan dummy_high] [dict create kind pmos tracks {}]
    set frame {0 0 0}

    # Rings: n-tap on the pair's own well, p-tap outside
    set pairRight [dict get $plan pair_right]
    set bottom [dict get $plan pair_bottom]
    set top [dict get $plan pair_top]
    tap_ring nmos 0 $bottom $pairRight $top
    set inset [expr {$tap + [rule ptap_well]}]
    box_paint [layer nwell] $inset [expr {$bottom + $inset}] [expr {$pairRight - $inset}] [expr {$top - $inset}]
    set inset [expr {$inset + [rule well_tap]}]
    set ringX1 $inset
    set ringY1 [expr {$bottom + $inset}]
    set ringX2 [expr {$pairRight - $inset}]
    set ringY2 [expr {$top - $inset}]
    tap_ring pmos $ringX1 $ringY1 $ringX2 $ringY2

    # Local interconnect from the n-tap ring over the dummies and row ends
    set half [expr {[rule contact] / 2.0}]
    set edge [expr {[rule strip] / 2.0 + $half}]
    set inner [expr {$ringX1 + $tap - [rule tap_contact]}]
    box_paint [layer li] $inner [expr {$ringY1 + $tap}] [expr {$ringX2 - $tap}] [expr {$u0 + $edge}]
    box_paint [layer li] $inner [expr {$u0 + $length - $edge}] [expr {$ringX2 - $tap}] [expr {$ringY2 - $tap}]
    box_paint [layer li] [expr {$ringX1 + $tap}] $ringY1 \
        [expr {[dict get $plan dummy_low_v] + [rule dummy_width] + [rule li_over]}] $ringY2
    box_paint [layer li] [expr {[dict get $plan dummy_high_v] - [rule li_over]}] $ringY1 [expr {$ringX2 - $tap}] $ringY2

    # Ground link from the p-tap ring down to the rail
    box_paint [layer mcon] [rule tap_contact] [expr {$bottom + $tap + [rule contact]}] \
        [expr {$tap - [rule tap_contact]}] [expr {$top - $tap - [rule contact]}]
    box_paint [layer m1] 0 0 $tap $top

    # Pair tracks and gate buses out to the collectors
    set bandNa [dict get $plan band_na]
    set bandN1 [dict get $plan band_n1]
    set bandTail [dict get $plan band_tail]
    set collector [rule collector]
    set ringMiddle [expr {$ringY2 - $tap / 2.0}]
    set spans [dict create]
    foreach info $pairRows {
        lassign [dict get $info frame] column
        foreach {net target} [list $drainA $bandNa $drainB $bandN1 $common [expr {$bandTail + $collector}]] {
            lassign [dict get $info tracks $net] from to low high center
            set x1 [expr {$column + $low}]
            set x2 [expr {$column + $high}]
            set xc [expr {$column + $center}]
            if {$net eq $common} {
                box_paint [layer m2] $x1 [expr {$u0 + $from}] $x2 $target
                box_paint [layer mcon] [expr {$xc - $half}] [expr {$ringMiddle - $half}] [expr {$xc + $half}] [expr {$ringMiddle + $half}]
                m1_pad $xc $ringMiddle
                via1_at $xc $ringMiddle
            } else {
                box_paint [layer m2] $x1 $target $x2 [expr {$u0 + $to}]
            }
            if {$net eq $drainB} {
                via2_at $xc [expr {$bandN1 + $collector / 2.0}]
            }
            dict lappend spans $net $x1 $x2
        }
        foreach {key target} [list "top $inputA" [expr {$bandTail + $collector}] "bottom $inputB" $bandN1] {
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
    set linkNa [expr {[lindex [dict get $nmos frame] 0] + [bus_middle $nmos "top $drainA"]}]
    set linkN1 [expr {[lindex [dict get $nmos frame] 0] + [bus_middle $nmos "top $drainB"]}]
    set tailPlaces {}
    foreach record [dict get $pmos strips] {
        if {[dict get $record net] eq $common} {
            lappend tailPlaces [dict get $record c]
        }
    }
    set linkTail [expr {$biasU0 + [lindex $tailPlaces [expr {[llength $tailPlaces] / 2}]]}]
    set linkN2 [dict get $plan link_n2]
    set linkOut [dict get $plan link_out]
    set m3Half [expr {[rule m3_width] / 2.0}]
    set landing [rule landing]

    # Collectors
    set linkHalf [rule link]
    set xs [concat [dict get $spans $drainA] [expr {$linkNa - $linkHalf}] [expr {$linkNa + $linkHalf}]]
    box_paint [layer m2] [tcl::mathfunc::min {*}$xs] $bandNa [tcl::mathfunc::max {*}$xs] [expr {$bandNa + $collector}]
    set xs [concat [dict get $spans $drainB] [expr {$linkN1 - $m3Half}] [expr {$linkN1 + $m3Half}]]
    box_paint [layer m3] [tcl::mathfunc::min {*}$xs] $bandN1 [tcl::mathfunc::max {*}$xs] [expr {$bandN1 + $collector}]
    set xs [dict get $spans "bottom $inputB"]
    set innBox [list [tcl::mathfunc::min {*}$xs] $bandN1 [tcl::mathfunc::max {*}$xs] [expr {$bandN1 + $collector}]]
    box_paint [layer m1] {*}$innBox
    set xs [concat [dict get $spans $common] [expr {$linkTail - $linkHalf}] [expr {$linkTail + $linkHalf}]]
    box_paint [layer m2] [tcl::mathfunc::min {*}$xs] $bandTail [tcl::mathfunc::max {*}$xs] [expr {$bandTail + $collector}]
    set xs [dict get $spans "top $inputA"]
    set inpBox [list [tcl::mathfunc::min {*}$xs] $bandTail [tcl::mathfunc::max {*}$xs] [expr {$bandTail + $collector}]]
    box_paint [layer m1] {*}$inpBox

    # na: metal2 from its collector down onto the mirror gate bus
    set nmosU0 [dict get $plan nmos_u0]
    lassign [dict get $nmos buses "top $drainA"] from to low high
    set busMiddle [expr {$nmosV0 + ($low + $high) / 2.0}]
    box_paint [layer m2] [expr {$linkNa - $linkHalf}] [expr {$busMiddle - $landing}] [expr {$linkNa + $linkHalf}] [expr {$bandNa + $collector}]
    via1_at $linkNa $busMiddle
    m1_pad $linkNa $busMiddle

    # n1: metal3 from its collector to the second-stage gates and the MN2 drains
    lassign [dict get $nmos tracks $drainB] from to low high center
    track_to $nmos $drainB [expr {$linkN1 - $nmosU0}]
    set trackN1 [expr {$nmosV0 + $center}]
    box_paint [layer m3] [expr {$linkN1 - $m3Half}] [expr {$trackN1 - $landing}] [expr {$linkN1 + $m3Half}] [expr {$bandN1 + $collector}]
    via2_at $linkN1 $trackN1
    lassign [dict get $nmos buses "top $drainB"] from to low high
    set busMiddle [expr {$nmosV0 + ($low + $high) / 2.0}]
    stack_m1_m3 $linkN1 $busMiddle

    # tail: metal3 from the tail units down to the pair's collector
    lassign [dict get $pmos tracks $common] from to low high center
    set trackTail [expr {$biasV0 + $center}]
    box_paint [layer m3] [expr {$linkTail - $m3Half}] [expr {$bandTail + $collector / 2.0 - $landing}] \
        [expr {$linkTail + $m3Half}] [expr {$trackTail + $landing}]
    via2_at $linkTail $trackTail
    via2_at $linkTail [expr {$bandTail + $collector / 2.0}]

    # n2 and out: metal3 down the right side
    set ends {}
    foreach {info v0} [list $nmos $nmosV0 $pmos $biasV0] {
        set u0Row [lindex [dict get $info frame] 0]
        foreach {net link} [list $second $linkN2 $output $linkOut] {
            track_to $info $net [expr {$link - $u0Row}]
            set center [lindex [dict get $info tracks $net] 4]
            m2_pad $link [expr {$v0 + $center}]
            via2_at $link [expr {$v0 + $center}]
            dict lappend ends $net [expr {$v0 + $center}]
        }
        set side [expr {$info eq $nmos ? "top" : "bottom"}]
        bus_to $info "$side $second" [expr {$linkN2 - $u0Row}]
        lassign [dict get $info buses "$side $second"] from to low high
        set busMiddle [expr {$v0 + ($low + $high) / 2.0}]
        stack_m1_m3 $linkN2 $busMiddle
        dict lappend ends $second $busMiddle
    }
    foreach {net link} [list $second $linkN2 $output $linkOut] {
        set ys [dict get $ends $net]
        box_paint [layer m3] [expr {$link - $m3Half}] [expr {[tcl::mathfunc::min {*}$ys] - $landing}] \
            [expr {$link + $m3Half}] [expr {[tcl::mathfunc::max {*}$ys] + $landing}]
    }

    # Ports
    set ibiasBus [dict get $pmos buses "bottom $bias"]
    lassign $ibiasBus from to low high
    pin $supply metal1 $biasU0 $vddTap $biasRight [expr {$vddTap + $tap}] 1
    pin $ground metal1 0 0 $right $tap 2
    pin $inputA metal1 {*}$inpBox 3
    pin $inputB metal1 {*}$innBox 4
    pin $bias metal1 [expr {$biasU0 + $from}] [expr {$biasV0 + $low}] [expr {$biasU0 + $to}] [expr {$biasV0 + $high}] 5
    set ys [dict get $ends $output]
    pin $output metal3 [expr {$linkOut - $m3Half}] [tcl::mathfunc::min {*}$ys] [expr {$linkOut + $m3Half}] [tcl::mathfunc::max {*}$ys] 6
}

# Inputs and outputs
set sizesPath [file join $root designs threshold_comparator sky130 sizes.tcl]
set gdsPath [file join $root build sky130 threshold_comparator.gds]
if {[info exists ::env(ASARO_SIZES)] && $::env(ASARO_SIZES) ne ""} {
    set sizesPath $::env(ASARO_SIZES)
}
if {[info exists ::env(ASARO_GDS)] && $::env(ASARO_GDS) ne ""} {
    set gdsPath $::env(ASARO_GDS)
}

set status [catch {
    set sizes [asaro::sizes::read $sizesPath sky130]
    set plan [asaro::layout::plan $sizes]
    file mkdir [file dirname $gdsPath]

    drc off
    load threshold_comparator -silent
    box values -1000um -1000um 1000um 1000um
    erase *
    erase labels
    asaro::layout::draw::comparator $plan
    cd [file dirname $gdsPath]
    save threshold_comparator
    gds write [file tail $gdsPath]
    puts "threshold_comparator: wrote $gdsPath, footprint [join [asaro::layout::footprint $sizes] { x }] um"
} message]
if {$status} {
    puts stderr "threshold_comparator: $message"
    exit 1
}
quit -noprompt
