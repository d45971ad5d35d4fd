# Device instances of the threshold comparator, shared by the schematic and the layout.

namespace eval asaro::circuit {
    variable ports {vdd vss inp inn ibias out}
}

proc asaro::circuit::ports {} {
    variable ports
    return $ports
}

# Widths and lengths are kept as reals, so that w/nf never divides integers
proc asaro::circuit::record {name role polarity d g s b size} {
    return [dict create name $name role $role polarity $polarity \
        d $d g $g s $s b $b \
        w [expr {double([dict get $size w])}] l [expr {double([dict get $size l])}] \
        nf [dict get $size nf] \
        rows [dict get $size rows]]
}

# Instances in schematic order, with nets by terminal
proc asaro::circuit::instances {sizes} {
    set unit [dict get $sizes device MB]
    set pair [dict get $sizes device MP]
    set mirror [dict get $sizes device MN]
    set list {}

    # Bias unit and the current sources built of its repeats
    lappend list [record MB MB pmos ibias ibias vdd vdd $unit]
    for {set i 1} {$i <= [dict get $sizes units MT]} {incr i} {
        lappend list [record MT_$i MT pmos tail ibias vdd vdd $unit]
    }
    for {set i 1} {$i <= [dict get $sizes units MP3]} {incr i} {
        lappend list [record MP3_$i MP3 pmos n2 ibias vdd vdd $unit]
    }
    for {set i 1} {$i <= [dict get $sizes units ML]} {incr i} {
        lappend list [record ML_$i ML pmos pu ibias vdd vdd $unit]
    }

    # Input pair in its own well, tied to the common source
    lappend list [record MP1 MP1 pmos na inp tail tail $pair]
    lappend list [record MP2 MP2 pmos n1 inn tail tail $pair]

    # Mirror load and second stage
    lappend list [record MN1 MN1 nmos na na vss vss $mirror]
    lappend list [record MN2 MN2 nmos n1 na vss vss $mirror]
    lappend list [record MN3 MN3 nmos n2 n1 vss vss $mirror]

    # Output inverter with its pull-up limited by ML
    lappend list [record MN4 MN4 nmos out n2 vss vss [dict get $sizes device MN4]]
    lappend list [record MP4 MP4 pmos out n2 pu vdd [dict get $sizes device MP4]]
    return $list
}
