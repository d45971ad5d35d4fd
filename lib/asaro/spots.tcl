# Spot check of the committed sigmas. CI runs the held-out test on the sigma
# tables that make fit commits, and simulates a fixed list of spots again at the
# fit's temperature, pair count and seeds. Each spot sigma must equal the
# committed one within a tolerance far below its sampling error, so a change to
# the decks or the extraction that moves a sigma fails until make fit runs again.

namespace eval asaro::spots {
    # One geometry of every path of the deck writer for each MOS device (ng
    # fingers only where the kit caps the finger width), one multiplicity of
    # each bipolar device, and a multiplicity that the writer splits into
    # several decks for one bipolar device, since the split is the same for all
    variable spots {
        sky130 {
            mos     {plain {3 3} narrow {0.5 2} short {8 0.18}}
            bipolar {multiple {k 2}}
            split   {sky130_fd_pr__npn_05v5_W1p00L1p00 {k 16}}
        }
        sg13g2 {
            mos     {plain {3 3} fingers {12 6} narrow {0.5 2} short {8 0.18}}
            bipolar {multiple {k 2}}
            split   {npn13G2 {k 16}}
        }
    }
    variable temperature 25
    variable pairs 400
    variable seed 1

    # Largest difference of a spot sigma from the committed one, in percent. The
    # sampling error of a sigma at 400 pairs is 3.5 percent, and a fifth digit of
    # the tables rounded the other way on another machine is 0.01 percent at worst.
    variable tolerance 0.05

    # A sensitivity draws nothing at random, so it must come back to the digits
    # of the table: within 1e-4 of its value, or 1e-5 in its own unit where the
    # value lies near zero (the VT slope with W of a wide device)
    variable sensitivity_tolerance {relative 1e-4 absolute 1e-5}
}

# Every spot of a kit as {path device geometry item}, the item as measure takes it
proc asaro::spots::items {kit} {
    variable spots
    variable temperature
    variable pairs
    variable seed
    set entry [asaro::kit::get $kit]
    if {![dict exists $spots $kit]} {
        error "no spot list for $kit"
    }
    set list [dict get $spots $kit]
    set found {}
    foreach polarity {nmos pmos} {
        dict for {path geometry} [dict get $list mos] {
            asaro::pairs::check $kit $polarity {*}$geometry
            lappend found [list $path $polarity $geometry \
                [asaro::fit::item $kit $polarity $geometry $temperature $pairs $seed]]
        }
    }
    foreach name [dict keys [dict get $entry bipolar]] {
        dict for {path geometry} [dict get $list bipolar] {
            lappend found [list $path $name $geometry [asaro::fit::item $kit $name $geometry $temperature $pairs $seed]]
        }
    }
    dict for {name geometry} [dict get $list split] {
        asaro::kit::bipolar $kit $name
        lappend found [list split $name $geometry [asaro::fit::item $kit $name $geometry $temperature $pairs $seed]]
    }
    return $found
}

proc asaro::spots::figures {device} {
    if {$device in {nmos pmos}} {
        return {sigma_dvt_mv sigma_dbeta_pct}
    }
    return {sigma_dic_pct}
}

# The spots of a kit simulated, or read from the fit's cache, as {spot record
# ...}, each bipolar record at the device's fixed VBE
proc asaro::spots::measure {kit {progress ""}} {
    set spots [items $kit]
    set records [asaro::fit::measure [lmap spot $spots {lindex $spot 3}] $progress]
    set result {}
    foreach spot $spots record $records {
        if {[lindex $spot 1] ni {nmos pmos}} {
            set record [asaro::fit::bipolar_record $kit $record]
        }
        lappend result $spot $record
    }
    return $result
}

# The committed record of a spot, or "" where the tables lack it
proc asaro::spots::committed_record {spot committed} {
    lassign [lindex $spot 3] kit device geometry temperature pairs
    foreach record $committed {
        if {[dict get $record polarity] eq $device && [dict get $record geometry] eq $geometry
                && [dict get $record temperature] == $temperature && [dict get $record pairs] == $pairs} {
            return $record
        }
    }
    return ""
}

# Each spot against the committed records of its kit: a row a figure and seed,
# as {path device geometry figure committed measured difference passed}, the
# difference in percent of the committed value. A spot that the committed
# tables lack, or a record without a figure, is a failed row.
proc asaro::spots::compare {measured committed} {
    variable tolerance
    set rows {}
    foreach {spot record} $measured {
        lassign $spot path device geometry
        set match [committed_record $spot $committed]
        if {$match eq ""} {
            lappend rows [list $path $device $geometry row "" "" "" 0]
            continue
        }

        set seeds [expr {$device in {nmos pmos} ? "seed" : "seeds"}]
        lappend rows [list $path $device $geometry $seeds [dict get $match $seeds] [dict get $record $seeds] "" \
            [expr {[dict get $match $seeds] eq [dict get $record $seeds]}]]
        foreach figure [figures $device] {
            set expected [dict get $match $figure]
            set value [expr {[dict exists $record $figure] ? [dict get $record $figure] : ""}]
            if {![string is double -strict $value]} {
                lappend rows [list $path $device $geometry $figure $expected $value "" 0]
                continue
            }
            set difference [expr {100.0 * ($value - $expected) / $expected}]
            lappend rows [list $path $device $geometry $figure $expected $value $difference \
                [expr {abs($difference) <= $tolerance}]]
        }
    }
    return $rows
}

# The failed rows of compare as one line each
proc asaro::spots::misses {kit rows} {
    set misses {}
    foreach row $rows {
        lassign $row path device geometry figure expected value difference passed
        if {$passed} {
            continue
        }
        set name [asaro::fit::device_name $kit $device]
        set where "$kit $name [asaro::fit::label $geometry] ($path)"
        if {$figure eq "row"} {
            lappend misses "$where: no committed row"
        } elseif {$difference eq ""} {
            lappend misses "$where: $figure '$value' against '$expected' committed"
        } else {
            lappend misses [format "%s: %s %s against %s committed (%+.3f%%)" $where $figure \
                [asaro::fit::number $value 6] $expected $difference]
        }
    }
    return $misses
}

# The sensitivity decks of the kit's MOS spots at the spots' temperature, where
# the kit's law propagates W and L draws, as {spot row ...}
proc asaro::spots::measure_sensitivities {kit} {
    variable spots
    variable temperature
    if {![asaro::sensitivity::needed $kit]} {
        return {}
    }
    set found {}
    set requests {}
    foreach polarity {nmos pmos} {
        set device [asaro::kit::device $kit $polarity]
        dict for {path geometry} [dict get $spots $kit mos] {
            lassign $geometry w l
            lappend found [list $path $polarity $geometry]
            lappend requests [list $polarity $w $l [asaro::pairs::fingers $device $w] $temperature]
        }
    }
    set result {}
    foreach spot $found row [asaro::sensitivity::measure $kit $requests] {
        lappend result $spot $row
    }
    return $result
}

# Each sensitivity spot against the committed table, a row a figure in the
# form of compare. A geometry that the table lacks is a failed row.
proc asaro::spots::compare_sensitivities {measured table} {
    variable sensitivity_tolerance
    set rows {}
    foreach {spot row} $measured {
        lassign $spot path device geometry
        set key [list $device [expr {double([dict get $row w_um])}] [expr {double([dict get $row l_um])}] \
            [dict get $row fingers] [expr {double([dict get $row temperature_c])}]]
        if {![dict exists $table $key]} {
            lappend rows [list $path $device $geometry row "" "" "" 0]
            continue
        }
        dict for {figure expected} [dict get $table $key] {
            set value [dict get $row $figure]
            set allowed [expr {max([dict get $sensitivity_tolerance relative] * abs($expected),
                                   [dict get $sensitivity_tolerance absolute])}]
            set difference [expr {$expected == 0 ? "" : 100.0 * ($value - $expected) / abs($expected)}]
            lappend rows [list $path $device $geometry $figure $expected $value $difference \
                [expr {abs($value - $expected) <= $allowed}]]
        }
    }
    return $rows
}

# Simulates the spots of a kit and compares them with the committed tables in
# folder, the sigmas and, where the kit's law needs them, the sensitivities, as
# {rows misses}
proc asaro::spots::check {kit folder {progress ""}} {
    set committed [asaro::fit::committed $kit $folder]
    set rows [compare [measure $kit $progress] $committed]
    if {[asaro::sensitivity::needed $kit]} {
        lappend rows {*}[compare_sensitivities [measure_sensitivities $kit] \
            [asaro::sensitivity::read $kit $folder]]
    }
    return [list $rows [misses $kit $rows]]
}
