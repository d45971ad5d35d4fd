# Area-scaling fit of the MOS matching coefficients. The sigmas of dVT and
# dbeta/beta over many pairs at each geometry are regressed against the area law
# sigma = A / sqrt(W L), weighted by 1/sigma^2 and through the origin, over the
# fit geometries only. The smallest geometries are reported as residuals and two
# held-out geometries measure how well the coefficient predicts. Per-geometry
# sigmas are cached under build/fit, so a change to the regression reruns in seconds.

package require math::statistics

namespace eval asaro::fit {
    variable build [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] build]

    # W and L in um of every group
    variable groups {
        reported {{0.5 0.5} {1 1} {2 1}}
        fit      {{2 2} {4 2} {4 4} {8 4} {8 8} {16 8}}
        heldout  {{3 3} {12 6}}
        study    {{3 10}}
    }

    variable coefficients {
        threshold      {name A_VT unit {mV um} field dvt_mv scale 1000.0}
        current_factor {name A_beta unit %um field dbeta_pct scale 100.0}
    }
}

# The area law of the thesis, equation 14: sigma falls as one over the square root of the area
proc asaro::fit::law {area} {
    return [expr {1.0 / sqrt($area)}]
}

proc asaro::fit::predict {coefficient area} {
    return [expr {$coefficient * [law $area]}]
}

proc asaro::fit::check_points {points} {
    # linear-model wants a degree of freedom left over
    if {[llength $points] < 3} {
        error "a fit needs at least 3 geometries, not [llength $points]"
    }
    foreach point $points {
        if {[llength $point] != 2} {
            error "a fit point is an area and a sigma, not '$point'"
        }
        lassign $point area sigma
        if {![string is double -strict $area] || $area <= 0 ||
            ![string is double -strict $sigma] || $sigma <= 0} {
            error "a fit point needs a positive area and sigma, not '$point'"
        }
    }
}

# Every sigma from N pairs has the same relative standard error, so each point is
# weighted by 1/sigma^2: a regression of 1 against law(area)/sigma through the origin
proc asaro::fit::regress {points} {
    check_points $points
    set scaled {}
    set ones {}
    foreach point $points {
        lassign $point area sigma
        lappend scaled [expr {[law $area] / $sigma}]
        lappend ones 1.0
    }
    return [lindex [math::statistics::linear-model $scaled $ones 0] 1]
}

# Unweighted least-squares line with intercept, printed as a diagnostic only
proc asaro::fit::diagnostic {points} {
    check_points $points
    set xs {}
    set sigmas {}
    foreach point $points {
        lassign $point area sigma
        lappend xs [law $area]
        lappend sigmas $sigma
    }
    return [lrange [math::statistics::linear-model $xs $sigmas 1] 0 1]
}

# Residual of a reported geometry: measured less predicted, in percent of the prediction
proc asaro::fit::residual {coefficient area sigma} {
    set predicted [predict $coefficient $area]
    return [expr {100.0 * ($sigma - $predicted) / $predicted}]
}

# Error of a held-out prediction: predicted less measured, in percent of the measured sigma
proc asaro::fit::prediction_error {coefficient area sigma} {
    set predicted [predict $coefficient $area]
    return [expr {100.0 * ($predicted - $sigma) / $sigma}]
}

# The geometry of least area, the narrower one where two areas are equal
proc asaro::fit::smallest {geometries} {
    if {[llength $geometries] == 0} {
        error "no geometries to pick the smallest from"
    }
    set sorted [lsort -command [namespace current]::compare $geometries]
    return [lindex $sorted 0]
}

proc asaro::fit::compare {first second} {
    lassign $first w1 l1
    lassign $second w2 l2
    set difference [expr {$w1 * $l1 - $w2 * $l2}]
    if {$difference == 0} {
        set difference [expr {$w1 - $w2}]
    }
    return [expr {$difference < 0 ? -1 : ($difference > 0 ? 1 : 0)}]
}

proc asaro::fit::label {geometry} {
    return [join $geometry x]
}

proc asaro::fit::check_temperatures {kit temperatures} {
    lassign [dict get [asaro::kit::get $kit] temperature] low high
    foreach temperature $temperatures {
        if {![string is double -strict $temperature]} {
            error "temperature must be a number of degrees C, not '$temperature'"
        }
        if {$temperature < $low || $temperature > $high} {
            error "$temperature C is outside the range of the $kit models ($low to $high C)"
        }
    }
}

# Scan of the kit's mismatch section for one device
proc asaro::fit::scan {kit polarity} {
    set entry [asaro::kit::get $kit]
    set device [dict get $entry $polarity]
    set section [dict get [dict get $entry mismatch] tt]
    return [asaro::models::scan [lindex [dict get $entry models] 0] $section [dict get $device name] \
        [dict get $entry scale]]
}

proc asaro::fit::place {kit polarity geometry temperature pairs seed} {
    variable build
    set name [dict get [asaro::kit::device $kit $polarity] name]
    set key "T${temperature}_N${pairs}_S$seed"
    set cache [file join $build fit $kit $name [label $geometry] $key.dict]
    set folder [file join $build runs fit $kit $name [label $geometry] $key]
    return [list $cache $folder]
}

proc asaro::fit::read_cache {path crc} {
    if {![file readable $path]} {
        return ""
    }
    set channel [open $path r]
    set record [read $channel]
    close $channel
    if {[catch {dict get $record crc} stored] || $stored != $crc} {
        return ""
    }
    return $record
}

# Measures every pair deck of the list that the cache does not hold yet. Each
# item is {kit polarity geometry temperature pairs seed}; returns the records in order.
proc asaro::fit::measure {items {progress ""}} {
    set runs {}
    set places {}
    foreach item $items {
        lassign $item kit polarity geometry temperature pairs seed
        set deck [asaro::pairs::deck $kit $polarity {*}$geometry $temperature $pairs $seed]
        set crc [zlib crc32 $deck]
        lassign [place {*}$item] cache folder
        set record [read_cache $cache $crc]
        lappend places [list $cache $folder $crc $record]
        if {$record eq ""} {
            file delete [file join $folder pairs.txt]
            lappend runs [list $folder $deck $kit]
        }
    }
    if {[llength $runs] > 0} {
        asaro::ngspice::pool $runs $progress
    }

    set records {}
    foreach item $items place $places {
        lassign $place cache folder crc record
        if {$record eq ""} {
            set record [extract $item $folder $crc]
            file mkdir [file dirname $cache]
            set channel [open $cache.new w]
            puts $channel $record
            close $channel
            file rename -force $cache.new $cache

            # The table is several MB, and the cache now holds all that the fit reads of it
            file delete [file join $folder pairs.txt]
        }
        lappend records $record
    }
    return $records
}

proc asaro::fit::extract {item folder crc} {
    lassign $item kit polarity geometry temperature pairs seed
    set table [asaro::ngspice::read_table [file join $folder pairs.txt] [asaro::pairs::rows $kit]]
    if {[dict size $table] != 2 * $pairs + 1} {
        error "pair table in $folder holds [expr {[dict size $table] - 1}] devices, not [expr {2 * $pairs}]"
    }
    if {[catch {asaro::pairs::extract $table} extracted]} {
        error "pairs in $folder: $extracted"
    }
    return [dict create crc $crc kit $kit polarity $polarity geometry $geometry \
        temperature $temperature pairs $pairs seed $seed \
        sigma_dvt_mv [asaro::pairs::sigma [dict get $extracted dvt_mv]] \
        sigma_dbeta_pct [asaro::pairs::sigma [dict get $extracted dbeta_pct]] \
        vt_v [dict get $extracted vt_v] \
        dvt_mv [dict get $extracted dvt_mv] dbeta_pct [dict get $extracted dbeta_pct]]
}

# Fits one kit. Options: -temperatures, -pairs, -seed, -groups, -progress.
# Returns a dict with the scan, the coefficient of each device, class and
# temperature, and the sigma of every geometry.
proc asaro::fit::kit {kit args} {
    variable groups
    variable coefficients
    set options [dict merge {-temperatures 25 -pairs 400 -seed 1 -groups {reported fit heldout study}
        -progress ""} $args]
    foreach key [dict keys $options] {
        if {$key ni {-temperatures -pairs -seed -groups -progress}} {
            error "unknown fit option $key"
        }
    }
    set temperatures [dict get $options -temperatures]
    set pairs [dict get $options -pairs]
    set seed [dict get $options -seed]
    set wanted [dict get $options -groups]
    check_temperatures $kit $temperatures
    if {![string is integer -strict $pairs] || $pairs < 2} {
        error "pairs must be a whole number of at least 2, not '$pairs'"
    }
    if {![string is integer -strict $seed] || $seed < 1} {
        error "seed must be a whole number of at least 1, not '$seed'"
    }
    if {"fit" ni $wanted} {
        error "the fit group is needed to fit"
    }
    foreach group $wanted {
        if {![dict exists $groups $group]} {
            error "unknown geometry group '$group'"
        }
    }

    # Every geometry is checked against the kit before anything runs
    set items {}
    set memberships {}
    set scans {}
    foreach polarity {nmos pmos} {
        dict set scans $polarity [scan $kit $polarity]
        foreach group $wanted {
            foreach geometry [dict get $groups $group] {
                asaro::pairs::check $kit $polarity {*}$geometry
                foreach temperature $temperatures {
                    lappend items [list $kit $polarity $geometry $temperature $pairs \
                        [asaro::pairs::seed $seed $polarity {*}$geometry]]
                    lappend memberships $group
                }
            }
        }
    }
    set records [measure $items [dict get $options -progress]]

    set sigmas {}
    set result [dict create kit $kit pairs $pairs seed $seed temperatures $temperatures scans $scans]
    foreach record $records group $memberships {
        lappend sigmas [dict replace $record group $group]
    }
    dict set result sigmas $sigmas

    foreach polarity {nmos pmos} {
        set scan [dict get $scans $polarity]
        foreach temperature $temperatures {
            dict for {class coefficient} $coefficients {
                set rows {}
                foreach record $sigmas {
                    if {[dict get $record polarity] eq $polarity &&
                        [dict get $record temperature] == $temperature} {
                        lappend rows $record
                    }
                }
                set outcome [judge $scan $class $coefficient $rows]
                dict set result devices $polarity $temperature $class $outcome
            }
        }
    }
    return $result
}

# Coefficient of one class from the rows of one device and temperature
proc asaro::fit::judge {scan class coefficient rows} {
    set key sigma_[dict get $coefficient field]
    if {[dict get $scan $class] ne "modelled"} {
        return [dict create value "not modelled"]
    }

    # A term in the model whose spread is exactly zero means mismatch did not act
    foreach row $rows {
        if {[dict get $row $key] == 0} {
            error "mismatch did not act: the sigma of [dict get $coefficient name] is exactly\
                zero at [label [dict get $row geometry]] um and [dict get $row temperature] C"
        }
    }

    set points {}
    foreach row $rows {
        if {[dict get $row group] eq "fit"} {
            set geometry [dict get $row geometry]
            lappend points [list [tcl::mathop::* {*}$geometry] [dict get $row $key]]
        }
    }
    set value [regress $points]
    set outcome [dict create value $value diagnostic [diagnostic $points]]

    foreach row $rows {
        set group [dict get $row group]
        if {$group eq "fit"} {
            continue
        }
        set geometry [dict get $row geometry]
        set area [tcl::mathop::* {*}$geometry]
        set how [expr {$group eq "heldout" ? "prediction_error" : "residual"}]
        dict set outcome $group [label $geometry] [$how $value $area [dict get $row $key]]
    }

    set smallest {}
    foreach row $rows {
        lappend smallest [dict get $row geometry]
    }
    dict set outcome smallest [label [smallest $smallest]]

    # A plain area constant of the kit, for a pair the square root of 2 larger
    set constant [dict get $scan constant_$class]
    if {$constant ne ""} {
        set pair [expr {sqrt(2.0) * $constant * [dict get $coefficient scale]}]
        dict set outcome kit_constant $pair
        dict set outcome kit_ratio [expr {$value / $pair}]
    }
    return $outcome
}

proc asaro::fit::number {value {digits 4}} {
    if {$value eq ""} {
        return ""
    }
    return [format %.${digits}g $value]
}

# The coefficient table and the sigma table of one kit's fit, as KIT.csv and
# KIT_sigmas.csv in folder. The first line of each names the command that made it.
proc asaro::fit::write {result folder command} {
    variable groups
    variable coefficients
    set kit [dict get $result kit]
    file mkdir $folder

    set columns {kit device coefficient unit temperature_c value pairs seed}
    foreach geometry [dict get $groups heldout] {
        lappend columns heldout_[label $geometry]_pct
    }
    lappend columns smallest smallest_residual_pct
    foreach geometry [dict get $groups reported] {
        lappend columns residual_[label $geometry]_pct
    }
    foreach geometry [dict get $groups study] {
        lappend columns study_[label $geometry]_pct
    }
    lappend columns kit_pair_constant ratio_to_kit unweighted_intercept unweighted_slope

    set lines [list "# made by: $command" [join $columns ,]]
    foreach polarity {nmos pmos} {
        set name [dict get [asaro::kit::device $kit $polarity] name]
        foreach temperature [dict get $result temperatures] {
            dict for {class coefficient} $coefficients {
                set outcome [dict get $result devices $polarity $temperature $class]
                set row [list $kit $name [dict get $coefficient name] [dict get $coefficient unit] \
                    $temperature]
                set value [dict get $outcome value]
                if {$value eq "not modelled"} {
                    lappend row $value [dict get $result pairs] [dict get $result seed]
                    while {[llength $row] < [llength $columns]} {
                        lappend row ""
                    }
                    lappend lines [join $row ,]
                    continue
                }
                lappend row [number $value] [dict get $result pairs] [dict get $result seed]
                foreach geometry [dict get $groups heldout] {
                    lappend row [number [lookup $outcome heldout [label $geometry]] 3]
                }
                set smallest [dict get $outcome smallest]
                lappend row $smallest [number [lookup $outcome reported $smallest] 3]
                foreach geometry [dict get $groups reported] {
                    lappend row [number [lookup $outcome reported [label $geometry]] 3]
                }
                foreach geometry [dict get $groups study] {
                    lappend row [number [lookup $outcome study [label $geometry]] 3]
                }
                lappend row [number [lookup $outcome kit_constant]] [number [lookup $outcome kit_ratio]]
                lappend row {*}[lmap value [dict get $outcome diagnostic] {number $value}]
                lappend lines [join $row ,]
            }
        }
    }
    set coefficients_path [file join $folder $kit.csv]
    write_lines $coefficients_path $lines

    set lines [list "# made by: $command" \
        "kit,device,group,w_um,l_um,temperature_c,pairs,seed,sigma_dvt_mv,sigma_dbeta_pct,vt_v"]
    foreach record [dict get $result sigmas] {
        set name [dict get [asaro::kit::device $kit [dict get $record polarity]] name]
        lassign [dict get $record geometry] w l
        lappend lines [join [list $kit $name [dict get $record group] $w $l \
            [dict get $record temperature] [dict get $record pairs] [dict get $record seed] \
            [number [dict get $record sigma_dvt_mv] 5] [number [dict get $record sigma_dbeta_pct] 5] \
            [number [dict get $record vt_v] 5]] ,]
    }
    set sigmas_path [file join $folder ${kit}_sigmas.csv]
    write_lines $sigmas_path $lines
    return [list $coefficients_path $sigmas_path]
}

proc asaro::fit::lookup {outcome args} {
    if {[dict exists $outcome {*}$args]} {
        return [dict get $outcome {*}$args]
    }
    return ""
}

proc asaro::fit::write_lines {path lines} {
    set channel [open $path.new w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.new $path
}

# Times the one-deck method against one ngspice run a sample, on one geometry and
# sample count and on one worker each, so that the ratio is the cost per core
proc asaro::fit::speed {kit polarity geometry samples seed} {
    variable build
    set folder [file join $build runs bench-fit $kit]
    file delete -force $folder
    set deck [asaro::pairs::deck $kit $polarity {*}$geometry 25 $samples $seed]
    set started [clock milliseconds]
    asaro::ngspice::pool [list [list [file join $folder one_deck] $deck $kit]] "" 1
    set one [expr {([clock milliseconds] - $started) / 1000.0}]
    set table [asaro::ngspice::read_table [file join $folder one_deck pairs.txt] [asaro::pairs::rows $kit]]
    set together [asaro::pairs::sigma [dict get [asaro::pairs::extract $table] dvt_mv]]

    set runs {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set deck [asaro::pairs::deck $kit $polarity {*}$geometry 25 1 [expr {$seed + $sample}]]
        lappend runs [list [file join $folder per_sample $sample] $deck $kit]
    }
    set started [clock milliseconds]
    asaro::ngspice::pool $runs "" 1
    set each [expr {([clock milliseconds] - $started) / 1000.0}]
    set differences {}
    foreach run $runs {
        set path [file join [lindex $run 0] pairs.txt]
        set table [asaro::ngspice::read_table $path [asaro::pairs::rows $kit]]
        lappend differences {*}[dict get [asaro::pairs::extract $table] dvt_mv]
    }
    set apart [asaro::pairs::sigma $differences]
    file delete -force $folder

    return [dict create kit $kit device [dict get [asaro::kit::device $kit $polarity] name] \
        w_um [lindex $geometry 0] l_um [lindex $geometry 1] samples $samples jobs 1 \
        one_deck_s [format %.1f $one] per_sample_s [format %.1f $each] \
        ratio [format %.1f [expr {$each / $one}]] \
        sigma_one_deck_mv [format %.4f $together] sigma_per_sample_mv [format %.4f $apart]]
}

proc asaro::fit::write_speed {run path command} {
    set columns [dict keys $run]
    write_lines $path [list "# made by: $command" [join $columns ,] [join [dict values $run] ,]]
}
