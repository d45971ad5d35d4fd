# gm/ID tables of the kits' core MOS devices, for the sizing tool. One deck a kit,
# device and corner holds one single-finger instance of every tabled width and
# length, each with its own drain source at half the supply, and sweeps the shared
# gate from 0 to VDD. The current comes from each drain source (on SKY130 from op
# values checked against it), and gm, gds and the capacitances from the device's
# own operating-point values of the same sweep. load indexes the tables by
# polarity, corner, width and length, so that point, current and off find a sweep
# at once and search it by bisection.

namespace eval asaro::gmid {
    variable build [file join [asaro::kit::root] build]
    variable step 0.005
    variable seed 1
    variable columns {corner process temp w l vgs id_w gm_id gds_id cgg_w cdd_w cj_w}

    # Where the current comes from op values, they must agree with the drain source
    # to this fraction wherever the source carries more than the floor (A)
    variable agreement 2e-3
    variable floor 1e-12
}

proc asaro::gmid::key {value} {
    return [format %.3f $value]
}

proc asaro::gmid::file_name {kit polarity} {
    return ${kit}_$polarity.csv
}

# Every tabled finger as {number w l}, numbered from 1
proc asaro::gmid::instances {kit polarity} {
    set device [asaro::kit::device $kit $polarity]
    set instances {}
    set number 0
    foreach w [dict get $device widths] {
        foreach l [dict get $device lengths] {
            lappend instances [list [incr number] $w $l]
        }
    }
    return $instances
}

proc asaro::gmid::sweep_length {corner} {
    variable step
    return [expr {round([dict get $corner vdd] / $step) + 1}]
}

# Size and junction parameters of one finger. On SKY130 they are the schematic's own,
# so the tables see the same drain and source junctions as the netlist.
proc asaro::gmid::size {kit device w l} {
    set entry [asaro::kit::get $kit]
    set scale [dict get $entry scale]
    set size "w=$w$scale l=$l$scale"
    if {[dict get $entry gmid junctions] ne "schematic"} {
        return "$size ng=1"
    }

    set record [dict create name x w $w l $l nf 1]
    set attributes {}
    foreach line [split [asaro::schematic::device_attributes $kit $record $device] \n] {
        if {[regexp {^(\w+)=(.*)$} $line -> name value]} {
            dict set attributes $name [string trim $value \"]
        }
    }
    foreach name {nf ad as pd ps nrd nrs} {
        if {![dict exists $attributes $name]} {
            error "the schematic writer gives no $name for [dict get $device name] on $kit"
        }
        append size " $name=[dict get $attributes $name]"
    }
    return $size
}

# Vectors of one instance as a dict of each figure to its terms {sign vector}:
# the drain source, gm, gds, the gate and drain capacitances and, where the kit
# sums op values for it, the drain current
proc asaro::gmid::op_vectors {kit device number} {
    set settings [dict get [asaro::kit::get $kit] gmid]
    set inner [dict get $device instance]
    set path "@[string index $inner 0].x$number.$inner"
    set vectors [dict create source [list [list 1 i(vd$number)]]]
    foreach figure {gm gds gate drain junction current} {
        set names [expr {$figure in {gm gds} ? $figure : [dict get $settings $figure]}]
        set terms {}
        foreach name $names {
            set sign [expr {[string index $name 0] eq "-" ? -1 : 1}]
            lappend terms [list $sign "$path\[[string trimleft $name -]\]"]
        }
        if {[llength $terms] > 0} {
            dict set vectors $figure $terms
        }
    }
    return $vectors
}

# Deck of one device at one corner of the kit's limits file
proc asaro::gmid::deck {kit polarity corner} {
    variable step
    variable seed
    set device [asaro::kit::device $kit $polarity]
    set supply [dict get $corner vdd]
    set drain [expr {$supply / 2.0}]

    # The pmos gate source hangs from a reference of its own, because its near-zero
    # current would not converge to abstol on vdd, which carries every source current
    set netlist [asaro::kit::corner_models $kit $corner]
    lappend netlist ".temp [dict get $corner temp]"
    set options [dict get [asaro::kit::get $kit] gmid options]
    if {[llength $options] > 0} {
        lappend netlist ".option [join $options]"
    }
    lappend netlist "vdd vdd 0 $supply"
    if {$polarity eq "nmos"} {
        set rail 0
        lappend netlist "vgs g 0 0"
    } else {
        set rail vdd
        lappend netlist "vreference reference 0 $supply" "vgs reference g 0"
    }

    set control {}
    set writes {}
    foreach instance [instances $kit $polarity] {
        lassign $instance number w l
        lappend netlist "x$number d$number g $rail $rail [dict get $device name] [size $kit $device $w $l]"
        lappend netlist "vd$number d$number 0 $drain"
        set vectors {}
        foreach terms [dict values [op_vectors $kit $device $number]] {
            lappend vectors {*}[lmap term $terms {lindex $term 1}]
        }
        set vectors [lsort -unique $vectors]
        lappend control "save [join $vectors]"
        lappend writes "wrdata x$number.txt [join $vectors]"
    }
    lappend control "set wr_singlescale" "set wr_vecnames" "option numdgt=8" \
        "dc vgs 0 $supply $step" {*}$writes

    set title [format "gm/ID sweep of %s on %s at corner %s (%s, %s C, VDD %s V)" \
        [dict get $device name] $kit [dict get $corner name] [dict get $corner process] \
        [dict get $corner temp] $supply]
    return [asaro::ngspice::deck $title $seed {} $netlist $control]
}

# Runs the deck of every {polarity corner} of cases, each in folder/POLARITY/CORNER,
# and returns a dict of each polarity to its table rows
proc asaro::gmid::measure {kit cases folder {progress ""}} {
    set runs {}
    set places {}
    foreach case $cases {
        lassign $case polarity corner
        set run [file join $folder $polarity [dict get $corner name]]
        foreach instance [instances $kit $polarity] {
            file delete [file join $run x[lindex $instance 0].txt]
        }
        lappend runs [list $run [deck $kit $polarity $corner] $kit]
        lappend places $run
    }
    asaro::ngspice::pool $runs $progress

    set result {}
    foreach case $cases run $places {
        lassign $case polarity corner
        foreach row [extract $kit $polarity $corner $run] {
            dict lappend result $polarity $row
        }
    }
    return $result
}

# Table rows of one finished deck. A current that is not positive, a current from
# op values that disagrees with the drain source, or a gm, gds or capacitance sum
# that is zero over the whole sweep is an error naming the run.
# The BSIM4 gm and gds of SKY130 are those of the device between its internal
# nodes, behind the drain and source resistances, so in strong inversion they
# exceed the terminal values. gm is up to 17 percent high at 0.5 x 0.15 um and
# VGS = 1.8 V, and up to 8 percent where gm/ID is above 10.
proc asaro::gmid::extract {kit polarity corner folder} {
    variable agreement
    variable floor
    set device [asaro::kit::device $kit $polarity]
    set count [sweep_length $corner]
    set sign [expr {$polarity eq "nmos" ? -1 : 1}]
    set rows {}
    foreach instance [instances $kit $polarity] {
        lassign $instance number w l
        set what "x$number ($w x $l um) in $folder"
        set table [asaro::ngspice::read_table [file join $folder x$number.txt] $count]
        set sweep [dict get $table [lindex [dict keys $table] 0]]

        # Figures as sums of their terms
        set values {}
        dict for {figure terms} [op_vectors $kit $device $number] {
            set sum [lrepeat $count 0.0]
            foreach term $terms {
                lassign $term factor vector
                if {![dict exists $table $vector]} {
                    error "x$number.txt in $folder has no vector $vector" {} [list ASARO NGSPICE $folder]
                }
                set sum [lmap total $sum value [dict get $table $vector] {expr {$total + $factor * $value}}]
            }
            if {$figure ni {source current} && [lsearch -exact -not -real $sum 0.0] < 0} {
                error "$figure of $what is zero over the whole sweep" {} [list ASARO NGSPICE $folder]
            }
            dict set values $figure $sum
        }
        set source [lmap value [dict get $values source] {expr {$sign * $value}}]
        set currents [expr {[dict exists $values current] ? [dict get $values current] : $source}]

        foreach vgs $sweep id $currents measured $source gm [dict get $values gm] \
                gds [dict get $values gds] gate [dict get $values gate] drain [dict get $values drain] \
                junction [dict get $values junction] {
            if {$id <= 0} {
                error [format "%s draws no drain current at VGS %.3f V: %s A" $what $vgs $id] {} \
                    [list ASARO NGSPICE $folder]
            }
            if {$measured > $floor && abs($id - $measured) > $agreement * $measured} {
                error [format "%s: the op values give %.6g A at VGS %.3f V, the drain source %.6g A" \
                    $what $id $vgs $measured] {} [list ASARO NGSPICE $folder]
            }
            lappend rows [list [dict get $corner name] [dict get $corner process] [dict get $corner temp] \
                $w $l [format %.6g $vgs] [format %.6g [expr {$id / $w}]] \
                [format %.6g [expr {$gm / $id}]] [format %.6g [expr {$gds / $id}]] \
                [format %.6g [expr {$gate / $w}]] [format %.6g [expr {$drain / $w}]] \
                [format %.6g [expr {$junction / $w}]]]
        }
    }
    return $rows
}

# Runs every deck of the kit and writes KIT_nmos.csv and KIT_pmos.csv into the
# output folder; returns their paths. The first line of each names the command
# that made it and the second the kit and device.
proc asaro::gmid::build {kit args} {
    variable build
    variable columns
    set settings [dict create -out [file join $build gmid] -progress ""]
    foreach {option value} $args {
        if {![dict exists $settings $option] || [llength $args] % 2} {
            error "usage: asaro::gmid::build KIT ?-out DIR? ?-progress CMD?"
        }
        dict set settings $option $value
    }
    set out [dict get $settings -out]
    set command "bin/asaro-match gmid --kit $kit"
    if {[file normalize $out] ne [file normalize [file join $build gmid]]} {
        append command " --out $out"
    }

    set corners [dict get [asaro::limits::for_kit $kit] corners]
    set cases {}
    foreach polarity {nmos pmos} {
        foreach corner $corners {
            lappend cases [list $polarity $corner]
        }
    }
    set result [measure $kit $cases [file join $build runs gmid $kit] [dict get $settings -progress]]

    file mkdir $out
    set paths {}
    foreach polarity {nmos pmos} {
        set name [dict get [asaro::kit::device $kit $polarity] name]
        set lines [list "# made by: $command" "# kit: $kit $polarity $name" [join $columns ,]]
        foreach row [dict get $result $polarity] {
            lappend lines [join $row ,]
        }
        set path [file join $out [file_name $kit $polarity]]
        set channel [open $path.new w]
        puts $channel [join $lines \n]
        close $channel
        file rename -force $path.new $path
        lappend paths $path
    }
    return $paths
}

proc asaro::gmid::fail {path message} {
    error "gm/ID table $path: $message" {} [list ASARO GMID $path]
}

# Both tables of a kit, indexed by polarity, corner and "w l" (rounded to 1 nm).
# Each sweep is held as lists of vgs, log(id_w) and the other figures in vgs order.
proc asaro::gmid::load {kit {folder ""}} {
    variable build
    if {$folder eq ""} {
        set folder [file join $build gmid]
    }
    asaro::kit::get $kit
    set corners [dict get [asaro::limits::for_kit $kit] corners]

    set index {}
    set files {}
    foreach polarity {nmos pmos} {
        set path [file join $folder [file_name $kit $polarity]]
        dict set index $polarity [read_table $kit $polarity $path $corners]
        dict set files $polarity $path
    }
    return [dict create kit $kit files $files corners [lmap corner $corners {dict get $corner name}] \
        index $index]
}

proc asaro::gmid::read_table {kit polarity path corners} {
    variable columns
    if {![file readable $path]} {
        fail $path "missing: build it with bin/asaro-match gmid --kit $kit"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    # Command line, kit line and column header
    if {![string match "# made by: *" [lindex $lines 0]]} {
        fail $path "line 1 does not name the command that made it"
    }
    set name [dict get [asaro::kit::device $kit $polarity] name]
    if {![regexp {^# kit: (\S+) (\S+) (\S+)$} [lindex $lines 1] -> table_kit table_polarity table_name]} {
        fail $path "line 2 does not name the kit and device"
    }
    if {$table_kit ne $kit || $table_polarity ne $polarity || $table_name ne $name} {
        fail $path "a table of $table_polarity $table_name on $table_kit, not of $polarity $name on $kit"
    }
    set header [split [lindex $lines 2] ,]
    set positions {}
    foreach column $columns {
        set position [lsearch -exact $header $column]
        if {$position < 0} {
            fail $path "no column $column"
        }
        lappend positions $position
    }

    # Rows grouped by corner and finger
    set count [llength $header]
    set canonical [expr {$positions eq [lsearch -all $header *] && $count == [llength $columns]}]
    set sweeps {}
    set seen {}
    set previous ""
    set number 3
    foreach line [lrange $lines 3 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != $count} {
            fail $path "line $number does not have $count fields: '$line'"
        }
        set row [expr {$canonical ? $fields : [lmap position $positions {lindex $fields $position}]}]
        set position 2
        foreach value [lrange $row 2 end] {
            if {![string is double -strict $value]} {
                fail $path "line $number holds '$value' as [lindex $columns $position], not a number"
            }
            incr position
        }

        lassign $row corner process temp w l
        if {[list $corner $w $l] ne $previous} {
            set previous [list $corner $w $l]
            set place [list $corner [key $w] [key $l]]
            if {![dict exists $seen $corner]} {
                dict set seen $corner [list $process $temp]
            }
        }
        if {[dict get $seen $corner] ne [list $process $temp]} {
            fail $path "line $number puts corner $corner at $process and $temp C, earlier lines elsewhere"
        }
        dict lappend sweeps $place [list $number {*}[lrange $row 5 end]]
    }

    # Every corner of the limits file, at its own process and temperature
    foreach corner $corners {
        set name [dict get $corner name]
        if {![dict exists $seen $name]} {
            fail $path "no rows of corner $name of the limits file"
        }
        lassign [dict get $seen $name] process temp
        if {$process ne [dict get $corner process] || $temp != [dict get $corner temp]} {
            fail $path "corner $name is at $process and $temp C, but the limits file puts it at\
                [dict get $corner process] and [dict get $corner temp] C"
        }
    }

    set names [lmap corner $corners {dict get $corner name}]
    set index {}
    dict for {place rows} $sweeps {
        lassign $place corner w l
        if {$corner ni $names} {
            continue
        }
        dict set index $corner "$w $l" [sweep $path $place [lsort -real -index 1 $rows]]
    }
    return $index
}

# One sweep as lists of vgs, log(id_w), gm_id, gds_id, cgg_w, cdd_w and cj_w, and the
# index of its smallest current. It must start at VGS = 0 and rise in VGS. The
# current may fall at first, where gate leakage or GIDL leads, but must rise from
# its minimum on, so that point can bisect that part.
proc asaro::gmid::sweep {path place rows} {
    lassign $place corner w l
    set where "corner $corner, $w x $l um"
    if {[llength $rows] < 2} {
        fail $path "$where has [llength $rows] rows, not a sweep"
    }
    set lists [lrepeat 7 {}]
    set last_vgs ""
    set numbers {}
    foreach row $rows {
        lassign $row number vgs id_w gm_id gds_id cgg_w cdd_w cj_w
        if {$id_w <= 0} {
            fail $path "line $number holds a current of $id_w A/um"
        }
        if {$last_vgs eq "" && $vgs != 0} {
            fail $path "$where starts at VGS $vgs V, not at 0"
        }
        if {$last_vgs ne "" && $vgs == $last_vgs} {
            fail $path "line $number repeats VGS $vgs V of $where"
        }
        set last_vgs $vgs
        lappend numbers $number
        foreach position {0 1 2 3 4 5 6} value [list $vgs [expr {log($id_w)}] $gm_id $gds_id $cgg_w $cdd_w $cj_w] {
            lset lists $position end+1 $value
        }
    }

    set logid [lindex $lists 1]
    set rise 0
    set index 0
    foreach value $logid {
        if {$value <= [lindex $logid $rise]} {
            set rise $index
        }
        incr index
    }
    if {$rise == [llength $logid] - 1} {
        fail $path "the current of $where never rises"
    }
    for {set index [expr {$rise + 1}]} {$index < [llength $logid]} {incr index} {
        if {[lindex $logid $index] <= [lindex $logid $index-1]} {
            fail $path "line [lindex $numbers $index]: the current of $where falls at VGS\
                [lindex $lists 0 $index] V, above its minimum at [lindex $lists 0 $rise] V"
        }
    }
    return [list {*}$lists $rise]
}

proc asaro::gmid::find {table polarity corner w l} {
    set index [dict get $table index]
    if {![dict exists $index $polarity]} {
        error "gm/ID polarity must be nmos or pmos, not '$polarity'"
    }
    if {![dict exists $index $polarity $corner]} {
        error "the [dict get $table kit] gm/ID tables have no corner '$corner': they have\
            [join [dict get $table corners] {, }]"
    }
    foreach {what value} [list W $w L $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "gm/ID $what must be a positive number of um, not '$value'"
        }
    }
    set place "[key $w] [key $l]"
    if {![dict exists $index $polarity $corner $place]} {
        set fingers [dict keys [dict get $index $polarity $corner]]
        set widths [lsort -real -unique [lmap finger $fingers {format %g [lindex $finger 0]}]]
        set lengths [lsort -real -unique [lmap finger $fingers {format %g [lindex $finger 1]}]]
        error "the [dict get $table kit] $polarity gm/ID table has no finger of W $w um and L $l um:\
            it holds W [join $widths {, }] and L [join $lengths {, }] um"
    }
    return [dict get $index $polarity $corner $place]
}

# Position of value in the list, rising from index low on: the index i of the
# interval from item i to item i+1 that holds it, and the fraction of the way along it
proc asaro::gmid::bisect {list value {low 0}} {
    set high [expr {[llength $list] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $list $middle] <= $value} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set first [lindex $list $low]
    set fraction [expr {($value - $first) / ([lindex $list $high] - $first)}]
    return [list $low $fraction]
}

proc asaro::gmid::along {list index fraction} {
    set first [lindex $list $index]
    return [expr {$first + $fraction * ([lindex $list $index+1] - $first)}]
}

# Operating point of one finger carrying |ID| = id amperes, on the part of the
# sweep where the current rises
proc asaro::gmid::point {table polarity corner w l id} {
    lassign [find $table $polarity $corner $w $l] vgs logid gm_id gds_id cgg_w cdd_w cj_w rise
    if {![string is double -strict $id] || $id <= 0} {
        error "gm/ID current must be a positive number of amperes, not '$id'"
    }
    set id_w [expr {double($id) / $w}]
    set target [expr {log($id_w)}]
    if {$target < [lindex $logid $rise] || $target > [lindex $logid end]} {
        error [format "%.4g A is outside the swept current of %s %s x %s um at corner %s (%.4g to %.4g A)" \
            $id $polarity $w $l $corner [expr {exp([lindex $logid $rise]) * $w}] \
            [expr {exp([lindex $logid end]) * $w}]]
    }
    lassign [bisect $logid $target $rise] index fraction
    return [dict create vgs [along $vgs $index $fraction] gm_id [along $gm_id $index $fraction] \
        gds_id [along $gds_id $index $fraction] cgg_w [along $cgg_w $index $fraction] \
        cdd_w [along $cdd_w $index $fraction] cj_w [along $cj_w $index $fraction] id_w $id_w]
}

# |ID| of one finger at |VGS| = vgs volts
proc asaro::gmid::current {table polarity corner w l vgs} {
    lassign [find $table $polarity $corner $w $l] sweep logid
    if {![string is double -strict $vgs] || $vgs < [lindex $sweep 0] || $vgs > [lindex $sweep end]} {
        error "gm/ID VGS must lie in the swept [lindex $sweep 0] to [lindex $sweep end] V, not '$vgs'"
    }
    lassign [bisect $sweep $vgs] index fraction
    return [expr {exp([along $logid $index $fraction]) * $w}]
}

# Off-state |ID| of one finger at VGS = 0
proc asaro::gmid::off {table polarity corner w l} {
    lassign [find $table $polarity $corner $w $l] sweep logid
    return [expr {exp([lindex $logid 0]) * $w}]
}

# Gate charge of one finger from VGS = 0 up to each swept VGS, from its table's
# gate capacitance, for a node that swings through the device's threshold.
# Returns the list of VGS and the list of charges (C).
proc asaro::gmid::gate_charge {table polarity corner w l} {
    lassign [find $table $polarity $corner $w $l] sweep logid gm_id gds_id cgg_w
    set charges [list 0.0]
    set charge 0.0
    for {set i 1} {$i < [llength $sweep]} {incr i} {
        set step [expr {[lindex $sweep $i] - [lindex $sweep $i-1]}]
        set charge [expr {$charge + $step * $w * ([lindex $cgg_w $i] + [lindex $cgg_w $i-1]) / 2.0}]
        lappend charges $charge
    }
    return [list $sweep $charges]
}
