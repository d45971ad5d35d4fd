# Matched MOS pairs for the matching fit.

namespace eval asaro::pairs {
    variable drain 0.05
    variable step 0.005
    variable polarities {nmos 1 pmos 2}
}

# Seed of one device and geometry. It differs between the devices and between
# the geometries of the fit's groups (a test checks every group), so that no two
# of their decks draw the same numbers, and stays the same across temperatures,
# so that the same pairs are measured hot and cold. Sizes on the half-micron grid
# below 25 um count W and L in half microns; any other size counts W in half
# microns and L in hundredths from 5000 up, so that 16 x 0.15 and 16 x 0.18 um
# stay apart. Other sizes off that grid can share a seed.
proc asaro::pairs::seed {base polarity w l} {
    variable polarities
    if {![dict exists $polarities $polarity]} {
        error "pair polarity must be nmos or pmos, not '$polarity'"
    }
    foreach value [list $w $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "a pair seed needs a positive W and L in um, not '$w' and '$l'"
        }
    }
    if {2.0 * $w == round(2 * $w) && 2.0 * $l == round(2 * $l) && $w < 25 && $l < 25} {
        set offset [expr {100 * round(2 * $w) + round(2 * $l)}]
    } else {
        set offset [expr {5000 + (100 * round(2 * $w) + round(100 * $l)) % 5000}]
    }
    return [expr {$base + 10000 * [dict get $polarities $polarity] + $offset}]
}

# Fingers a device of width w needs where the kit caps the finger width
proc asaro::pairs::fingers {device w} {
    if {![dict exists $device wmax]} {
        return 1
    }
    return [expr {int(ceil($w / double([dict get $device wmax]) - 1e-9))}]
}

proc asaro::pairs::check {kit polarity w l} {
    set device [asaro::kit::device $kit $polarity]
    foreach {what value} [list width $w length $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "pair $what must be a positive number of um, not '$value'"
        }
    }
    if {$w < [dict get $device wmin] || $l < [dict get $device lmin]} {
        error [format "%s x %s um is below the minimum of %s on %s (W %s um, L %s um)" \
            $w $l [dict get $device name] $kit [dict get $device wmin] [dict get $device lmin]]
    }
    return $device
}

proc asaro::pairs::rows {kit} {
    variable step
    set supply [dict get [asaro::kit::get $kit] supply]
    return [expr {round($supply / $step) + 1}]
}

# Deck of count pairs of one device at w x l um and temperature, with the
# table of drain currents written to pairs.txt
proc asaro::pairs::deck {kit polarity w l temperature count seed} {
    variable drain
    variable step
    set device [check $kit $polarity $w $l]
    if {![string is integer -strict $count] || $count < 1} {
        error "a pair deck needs at least 1 pair, not '$count'"
    }
    set entry [asaro::kit::get $kit]
    set scale [dict get $entry scale]
    set supply [dict get $entry supply]
    set section [dict get [dict get $entry mismatch] tt]
    set sign [expr {$polarity eq "pmos" ? -1 : 1}]

    set size "w=$w$scale l=$l$scale"
    set fingers [fingers $device $w]
    if {$fingers > 1} {
        append size " ng=$fingers"
    }

    set netlist [list ".temp $temperature" "vg g 0 0"]
    set vectors {}
    for {set pair 1} {$pair <= $count} {incr pair} {
        foreach side {a b} {
            set name $pair$side
            lappend netlist \
                "x$name d$name g 0 0 [dict get $device name] $size" \
                "vd$name d$name 0 [expr {$sign * $drain}]"
            lappend vectors "i(vd$name)"
        }
    }

    set control [list \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=8" \
        "dc vg 0 [expr {$sign * $supply}] [expr {$sign * $step}]" \
        "wrdata pairs.txt [join $vectors]"]
    set title "$count pairs of [dict get $device name] at $w x $l um and $temperature C on $kit"
    set models [list [lindex [dict get $entry models] 0] $section]
    return [asaro::ngspice::deck $title $seed $models $netlist $control]
}

# VT and beta of one device from its drain current against gate voltage, both as
# magnitudes. VT is the gate voltage at maximum gm, less ID/gm and half the drain
# voltage; beta is that gm over the drain voltage.
proc asaro::pairs::device {gates currents} {
    variable drain
    set count [llength $gates]
    set best -1
    set peak 0.0
    for {set i 1} {$i < $count - 1} {incr i} {
        set gm [expr {([lindex $currents $i+1] - [lindex $currents $i-1]) /
                      ([lindex $gates $i+1] - [lindex $gates $i-1])}]
        if {$gm > $peak} {
            set peak $gm
            set best $i
        }
    }
    if {$best < 2 || $best > $count - 3} {
        error "no transconductance peak inside the sweep"
    }
    set vt [expr {[lindex $gates $best] - [lindex $currents $best] / $peak - $drain / 2.0}]
    return [list $vt [expr {$peak / $drain}]]
}

# Per pair dVT in mV and dbeta/beta in percent, from the table of one deck
proc asaro::pairs::extract {table} {
    set names [dict keys $table]
    set gates {}
    foreach value [dict get $table [lindex $names 0]] {
        lappend gates [expr {abs($value)}]
    }

    set thresholds {}
    set differences {}
    set ratios {}
    foreach {first second} [lrange $names 1 end] {
        if {$second eq ""} {
            error "the table holds an odd number of devices"
        }
        set measured {}
        foreach name [list $first $second] {
            set currents {}
            foreach value [dict get $table $name] {
                lappend currents [expr {abs($value)}]
            }
            if {[catch {device $gates $currents} result]} {
                error "$name: $result"
            }
            lappend measured {*}$result
        }
        lassign $measured vt1 beta1 vt2 beta2
        lappend thresholds $vt1 $vt2
        lappend differences [expr {1000.0 * ($vt1 - $vt2)}]
        lappend ratios [expr {100.0 * ($beta1 - $beta2) / (($beta1 + $beta2) / 2.0)}]
    }
    return [dict create dvt_mv $differences dbeta_pct $ratios \
        vt_v [expr {[tcl::mathop::+ {*}$thresholds] / [llength $thresholds]}]]
}

# Sample standard deviation
proc asaro::pairs::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a standard deviation needs at least 2 values, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}
