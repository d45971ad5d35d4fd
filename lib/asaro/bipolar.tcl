# Matched bipolar pairs for the A-factor of the collector current.

namespace eval asaro::bipolar {
    # VBE sweep in V
    variable sweep {0.4 1.0 0.01}

    # Instances a deck at most: 100 pairs at k = 32
    variable budget 6400

    # The ideal region: the collector current's ideality factor within this
    # fraction of its least value, and sigma(dIc/Ic) within this fraction of its
    # value where the ideality factor is least
    variable ideality_tolerance 0.02
    variable sigma_tolerance 0.02
}

proc asaro::bipolar::rows {} {
    variable sweep
    lassign $sweep start stop step
    return [expr {round(($stop - $start) / $step) + 1}]
}

# Seed of one device, multiplicity, Nx and split deck. It stays the same across
# temperatures, as the pairs of the MOS fit do.
proc asaro::bipolar::seed {base kit name k nx split} {
    asaro::kit::bipolar $kit $name
    set index [lsearch -exact [dict keys [dict get [asaro::kit::get $kit] bipolar]] $name]
    set offset [expr {30000 + 1000 * $index + $split}]
    if {$nx eq ""} {
        incr offset [expr {10 * $k}]
    } else {
        incr offset [expr {500 + 10 * $nx}]
    }
    return [expr {$base + $offset}]
}

# Pairs per deck, split so that no deck holds more instances than the budget
proc asaro::bipolar::splits {k count} {
    variable budget
    set most [expr {max(1, $budget / (2 * $k))}]
    set decks [expr {($count + $most - 1) / $most}]
    set sizes {}
    for {set i 0} {$i < $decks} {incr i} {
        lappend sizes [expr {$count / $decks + ($i < $count % $decks ? 1 : 0)}]
    }
    return $sizes
}

proc asaro::bipolar::check {kit name k nx temperature count} {
    set device [asaro::kit::bipolar $kit $name]
    if {![string is integer -strict $k] || $k < 1} {
        error "a multiplicity must be a whole number of at least 1, not '$k'"
    }
    if {$nx ne ""} {
        if {![dict exists $device nxmax]} {
            error "$name on $kit has no Nx parameter"
        }
        if {![string is integer -strict $nx] || $nx < 1 || $nx > [dict get $device nxmax]} {
            error "Nx of $name must be a whole number from 1 to [dict get $device nxmax], not '$nx'"
        }
    }
    if {![string is integer -strict $count] || $count < 2} {
        error "a bipolar fit needs at least 2 pairs, not '$count'"
    }
    asaro::kit::check_temperatures $kit [list $temperature]
    return $device
}

# The decks of count pairs of k instances of name, each with its own seed and
# at most the budget of instances, with the collector currents in pairs.txt
proc asaro::bipolar::decks {kit name k nx temperature count base} {
    variable sweep
    set device [check $kit $name $k $nx $temperature $count]
    set entry [asaro::kit::get $kit]
    lassign $sweep start stop step
    set sign [expr {[dict get $device type] eq "pnp" ? -1 : 1}]
    set pins [string repeat " 0" [dict get $device extra]]
    set parameters [expr {$nx eq "" ? "" : " Nx=$nx"}]
    set models [list [dict get $entry bipolar_models] [dict get $entry bipolar_section]]

    set decks {}
    set split 0
    foreach size [splits $k $count] {
        # SPARSE stops on a singular matrix in decks of several hundred npn13G2 at
        # 100 C, where KLU solves the same deck
        set netlist [list ".options klu" ".temp $temperature" "vb b 0 0"]
        set vectors {}
        for {set pair 1} {$pair <= $size} {incr pair} {
            foreach side {a b} {
                # Diode-connected through a 0 V source, which carries the collector current at VCB = 0
                set node c$pair$side
                lappend netlist "vc$pair$side b $node 0"
                for {set i 1} {$i <= $k} {incr i} {
                    lappend netlist "x$pair${side}_$i $node b 0$pins $name$parameters"
                }
                lappend vectors "i(vc$pair$side)"
            }
        }
        set control [list \
            "set wr_singlescale" \
            "set wr_vecnames" \
            "option numdgt=8" \
            "dc vb [expr {$sign * $start}] [expr {$sign * $stop}] [expr {$sign * $step}]" \
            "wrdata pairs.txt [join $vectors]"]
        set seed [seed $base $kit $name $k $nx $split]
        set what [expr {$nx eq "" ? "$k x $name" : "$name at Nx = $nx"}]
        set title "$size pairs of $what at $temperature C on $kit"
        lappend decks [list $seed [asaro::ngspice::deck $title $seed $models $netlist $control]]
        incr split
    }
    return $decks
}

# dIc/Ic in percent of every pair at every sweep point, from the tables of one
# geometry's decks: {vbe currents differences}, with the mean collector current
# of one side in A and one list of pair differences per sweep point
proc asaro::bipolar::extract {tables} {
    set vbe {}
    set sums {}
    set differences {}
    set count 0
    foreach table $tables {
        set names [dict keys $table]
        set sweep [lmap value [dict get $table [lindex $names 0]] {expr {abs($value)}}]
        if {$vbe eq ""} {
            set vbe $sweep
            set sums [lrepeat [llength $vbe] 0.0]
            set differences [lrepeat [llength $vbe] {}]
        } elseif {$sweep ne $vbe} {
            error "the decks of one geometry swept different VBE points"
        }
        if {[llength $names] % 2 == 0} {
            error "the table holds an odd number of collector currents"
        }
        foreach {first second} [lrange $names 1 end] {
            set row 0
            foreach one [dict get $table $first] two [dict get $table $second] {
                set one [expr {abs($one)}]
                set two [expr {abs($two)}]
                if {$one == 0} {
                    error "$first carries no collector current at [lindex $vbe $row] V"
                }
                lset sums $row [expr {[lindex $sums $row] + $one + $two}]
                lset differences $row [concat [lindex $differences $row] \
                    [expr {100.0 * ($one - $two) / $one}]]
                incr row
            }
            incr count 2
        }
    }
    set currents [lmap sum $sums {expr {$sum / $count}}]
    return [list $vbe $currents $differences]
}

# Index of a VBE in the sweep, an error where the sweep does not hold it
proc asaro::bipolar::point {vbe value} {
    variable sweep
    set step [lindex $sweep 2]
    set index 0
    foreach point $vbe {
        if {abs($point - $value) < $step / 10.0} {
            return $index
        }
        incr index
    }
    error "VBE $value V is not a point of the sweep ([lindex $vbe 0] to [lindex $vbe end] V)"
}

# Ideality factor of the collector current at every inner sweep point, from the
# slope of ln(Ic) against VBE: n = dVBE / (kT/q d ln Ic)
proc asaro::bipolar::ideality {vbe currents temperature} {
    set thermal [expr {1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19}]
    set factors {}
    for {set i 1} {$i < [llength $vbe] - 1} {incr i} {
        set low [lindex $currents $i-1]
        set high [lindex $currents $i+1]
        if {$low <= 0 || $high <= $low} {
            error "the collector current does not rise with VBE at [lindex $vbe $i] V"
        }
        lappend factors [expr {([lindex $vbe $i+1] - [lindex $vbe $i-1]) / ($thermal * log($high / $low))}]
    }
    return $factors
}

# The ideal region of one sweep: around the point of least ideality factor, the
# run of points where the ideality factor and sigma(dIc/Ic) both stay within
# their tolerances. Returns a dict of low and high (V), least (the least
# ideality factor), reference (sigma there, percent) and the ideality and
# sigma lists of the inner points.
proc asaro::bipolar::region {vbe currents sigmas temperature} {
    variable ideality_tolerance
    variable sigma_tolerance
    if {[llength $vbe] < 3 || [llength $currents] != [llength $vbe] || [llength $sigmas] != [llength $vbe]} {
        error "a region needs at least 3 sweep points with one current and one sigma each"
    }
    set factors [ideality $vbe $currents $temperature]
    set inner [lrange $sigmas 1 end-1]

    # The first of equal least values
    set best 0
    for {set i 1} {$i < [llength $factors]} {incr i} {
        if {[lindex $factors $i] < [lindex $factors $best]} {
            set best $i
        }
    }
    set least [lindex $factors $best]
    set reference [lindex $inner $best]

    set ideal {}
    foreach factor $factors sigma $inner {
        lappend ideal [expr {$factor <= $least * (1 + $ideality_tolerance)
            && abs($sigma / $reference - 1) <= $sigma_tolerance}]
    }
    set first $best
    while {$first > 0 && [lindex $ideal $first-1]} {
        incr first -1
    }
    set last $best
    while {$last < [llength $ideal] - 1 && [lindex $ideal $last+1]} {
        incr last
    }
    return [dict create low [lindex $vbe $first+1] high [lindex $vbe $last+1] least $least \
        reference $reference ideality $factors sigma $inner]
}

# Refuses a fixed VBE outside the ideal region of its sweep
proc asaro::bipolar::check_region {what value region} {
    set low [dict get $region low]
    set high [dict get $region high]
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        error [format "VBE %s V lies outside the ideal region of %s (%s to %s V), where the\
            ideality factor of the collector current stays within %g percent of its least\
            value and sigma(dIc/Ic) within %g percent of its value there" \
            $value $what $low $high [expr {100 * $asaro::bipolar::ideality_tolerance}] \
            [expr {100 * $asaro::bipolar::sigma_tolerance}]]
    }
}
