# Refits of the MOS matching coefficients at other seeds, a second method for
# their intervals. The fit and edge geometries of both MOS devices are fitted
# again at one temperature with other seeds, and the spread of each coefficient
# over all the fits is compared with the standard error that each fit gives
# from the sampling error of its sigmas. Pooled over coefficients that are
# fitted from independent draws, the ratio must lie inside the chi-square band
# of its degrees of freedom.

namespace eval asaro::refit {
    variable groups {fit edge}

    # Coefficients of independent draws, pooled for the verdict: the thesis's
    # area coefficient, and apart from it the law's area term
    variable pools {
        area_coefficient {term A}
        law_area_term    {term law_A}
    }
}

# Every seed that the decks of the fits would draw with, one fit a base seed;
# two decks that share a seed draw the same pairs, so the fits are refused
proc asaro::refit::check_seeds {kit seeds} {
    variable groups
    if {[llength $seeds] < 2} {
        error "a refit needs at least 2 seeds, not [llength $seeds]"
    }
    foreach seed $seeds {
        if {![string is integer -strict $seed] || $seed < 1} {
            error "a seed must be a whole number of at least 1, not '$seed'"
        }
    }
    if {[llength [lsort -unique $seeds]] != [llength $seeds]} {
        error "the seeds of a refit must differ, not '$seeds'"
    }
    set owners {}
    foreach seed $seeds {
        foreach polarity {nmos pmos} {
            foreach group $groups {
                foreach geometry [dict get $asaro::fit::groups $group] {
                    set drawn [asaro::pairs::seed $seed $polarity {*}$geometry]
                    set owner "$polarity [asaro::fit::label $geometry] at base seed $seed"
                    if {[dict exists $owners $drawn]} {
                        error "the decks of [dict get $owners $drawn] and of $owner both draw with seed $drawn"
                    }
                    dict set owners $drawn $owner
                }
            }
        }
    }
}

# The MOS fits of one kit and temperature, one a seed, over the fit and edge
# geometries, through the fit's own cache
proc asaro::refit::run {kit temperature seeds pairs {progress ""}} {
    variable groups
    check_seeds $kit $seeds
    set fits {}
    foreach seed $seeds {
        set command [expr {$progress eq "" ? "" : [list {*}$progress $seed]}]
        lappend fits [asaro::fit::kit $kit -temperatures [list $temperature] -pairs $pairs -seed $seed \
            -groups $groups -devices {nmos pmos} -progress $command]
    }
    return $fits
}

# The coefficients of every fit side by side, and their spread against the
# sampling error. Each row names the device, coefficient and term: A (the
# thesis's area coefficient, compared as it is) or law_A, law_B_W and law_B_L
# (the law's terms, compared as the squares that its regression fits).
proc asaro::refit::compare {kit fits} {
    if {[llength $fits] < 2} {
        error "a comparison needs at least 2 fits, not [llength $fits]"
    }
    set temperature [lindex [dict get [lindex $fits 0] temperatures] 0]
    set rows {}
    foreach polarity {nmos pmos} {
        set name [dict get [asaro::kit::device $kit $polarity] name]
        dict for {class coefficient} $asaro::fit::coefficients {
            set outcomes [lmap fit $fits {dict get $fit devices $polarity $temperature $class}]
            if {[dict get [lindex $outcomes 0] value] eq "not modelled"} {
                continue
            }
            set label [dict get $coefficient name]
            lappend rows [row $name $label A [lmap outcome $outcomes {
                list [dict get $outcome value] [dict get $outcome sampling] [dict get $outcome error] 1
            }]]
            foreach term {area width length} short {law_A law_B_W law_B_L} {
                if {![dict exists [lindex $outcomes 0] law terms $term]} {
                    continue
                }
                lappend rows [row $name $label $short [lmap outcome $outcomes {
                    set fitted [dict get $outcome law terms $term]
                    list [dict get $fitted square] [dict get $fitted square_sampling] \
                        [dict get $fitted square_error] [dict get $fitted resolved]
                }]]
            }
        }
    }
    return $rows
}

# One row of the comparison from the {value sampling error resolved} of each fit.
# The spread is the sample standard deviation over the fits, and each error is
# the root mean square of the fits' own.
proc asaro::refit::row {device coefficient term figures} {
    set count [llength $figures]
    set values [lmap figure $figures {lindex $figure 0}]
    set mean [math::statistics::mean $values]
    set spread [math::statistics::stdev $values]
    set sampling [root_mean_square [lmap figure $figures {lindex $figure 1}]]
    set reported [root_mean_square [lmap figure $figures {lindex $figure 2}]]
    set resolved [expr {[lsearch -exact [lmap figure $figures {lindex $figure 3}] 0] < 0}]
    return [dict create device $device coefficient $coefficient term $term values $values mean $mean \
        spread $spread sampling $sampling reported $reported ratio [expr {$spread / $sampling}] \
        resolved $resolved fits $count]
}

proc asaro::refit::root_mean_square {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value ** 2}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

# The pooled ratio of each pool: the root mean square of the ratios of its
# rows, whose square is a chi-square over its degrees of freedom, (fits - 1)
# a row, divided by them. It passes inside the central 95 percent of that
# distribution, which at 16 degrees of freedom is 0.66 to 1.34 and so shuts out
# an error off by a factor of 2 either way.
proc asaro::refit::pool {rows} {
    variable pools
    set results {}
    dict for {name selection} $pools {
        set members {}
        foreach row $rows {
            if {[dict get $row term] eq [dict get $selection term] && [dict get $row resolved]} {
                lappend members $row
            }
        }
        if {[llength $members] == 0} {
            error "no coefficient of the comparison belongs to the pool $name"
        }
        set freedom 0
        set squares 0.0
        foreach member $members {
            incr freedom [expr {[dict get $member fits] - 1}]
            set squares [expr {$squares + ([dict get $member fits] - 1) * [dict get $member ratio] ** 2}]
        }
        set ratio [expr {sqrt($squares / $freedom)}]
        set low [expr {sqrt([asaro::fit::chi_square_quantile $freedom 0.025] / $freedom)}]
        set high [expr {sqrt([asaro::fit::chi_square_quantile $freedom 0.975] / $freedom)}]
        lappend results [dict create pool $name members [lmap member $members {
            format "%s %s %s" [dict get $member device] [dict get $member coefficient] [dict get $member term]
        }] freedom $freedom ratio $ratio low $low high $high \
            passes [expr {$ratio >= $low && $ratio <= $high}]]
    }
    return $results
}

# The sigmas of every fit in one table, with the base seed of its fit, written
# to eight digits so that the comparison can be rebuilt from it exactly enough
proc asaro::refit::write_sigmas {kit fits path command} {
    set lines [list "# made by: $command" [join {kit device fit_seed group w_um l_um temperature_c pairs seed
        sigma_dvt_mv sigma_dbeta_pct} ,]]
    foreach fit $fits {
        foreach record [dict get $fit sigmas] {
            lassign [dict get $record geometry] w l
            lappend lines [join [list $kit [dict get [asaro::kit::device $kit [dict get $record polarity]] name] \
                [dict get $fit seed] [dict get $record group] $w $l [dict get $record temperature] \
                [dict get $record pairs] [dict get $record seed] \
                [format %.8g [dict get $record sigma_dvt_mv]] [format %.8g [dict get $record sigma_dbeta_pct]]] ,]
        }
    }
    asaro::fit::write_lines $path $lines
}

# The fits again from a sigma table of write_sigmas, one a base seed in the
# order of the table, without a deck, with the sensitivity table of make fit
# in the same folder where the kit's law needs it. A missing column or a
# garbled figure is refused with its line.
proc asaro::refit::from_sigmas {kit path} {
    if {[catch {asaro::report::read_csv $path} table]} {
        error "refit sigmas: $table"
    }
    set rows [lindex $table 1]
    set names {}
    foreach polarity {nmos pmos} {
        dict set names [dict get [asaro::kit::device $kit $polarity] name] $polarity
    }
    set records {}
    set order {}
    set temperatures {}
    set number 2
    foreach row $rows {
        incr number
        set where "line $number of $path"
        foreach column {kit device fit_seed group w_um l_um temperature_c pairs seed sigma_dvt_mv
                        sigma_dbeta_pct} {
            if {![dict exists $row $column]} {
                error "$where has no column $column"
            }
        }
        if {[dict get $row kit] ne $kit} {
            error "$where holds kit '[dict get $row kit]', not $kit"
        }
        if {![dict exists $names [dict get $row device]]} {
            error "$where names device '[dict get $row device]', which is no MOS device of $kit"
        }
        foreach column {fit_seed pairs seed} {
            if {![string is integer -strict [dict get $row $column]]} {
                error "$where has $column '[dict get $row $column]', not a whole number"
            }
        }
        foreach column {w_um l_um temperature_c sigma_dvt_mv sigma_dbeta_pct} {
            if {![string is double -strict [dict get $row $column]]} {
                error "$where has $column '[dict get $row $column]', not a number"
            }
        }
        if {[dict get $row group] ni $asaro::refit::groups} {
            error "$where has group '[dict get $row group]', not one of the refit's"
        }
        set seed [dict get $row fit_seed]
        if {$seed ni $order} {
            lappend order $seed
        }
        if {[dict get $row temperature_c] ni $temperatures} {
            lappend temperatures [dict get $row temperature_c]
        }
        dict lappend records $seed [dict create polarity [dict get $names [dict get $row device]] \
            group [dict get $row group] geometry [list [dict get $row w_um] [dict get $row l_um]] \
            temperature [dict get $row temperature_c] pairs [dict get $row pairs] seed [dict get $row seed] \
            sigma_dvt_mv [dict get $row sigma_dvt_mv] sigma_dbeta_pct [dict get $row sigma_dbeta_pct]]
    }
    if {[llength $temperatures] != 1} {
        error "$path holds the temperatures '$temperatures', not one"
    }

    set scans {}
    foreach polarity {nmos pmos} {
        dict set scans $polarity [asaro::fit::scan $kit $polarity]
    }

    # The sensitivities that make fit committed beside the table
    set sensitivity ""
    if {[asaro::sensitivity::needed $kit]} {
        set sensitivity [list asaro::sensitivity::shifts $kit \
            [asaro::sensitivity::read $kit [file dirname $path]]]
    }
    set fits {}
    foreach seed $order {
        set sigmas [dict get $records $seed]
        lappend fits [dict create kit $kit seed $seed temperatures $temperatures sigmas $sigmas \
            devices [asaro::fit::judge_all $scans {} $sigmas $temperatures $sensitivity]]
    }
    return $fits
}

# The comparison as a table, one row a coefficient and term, and the pools as
# another
proc asaro::refit::write {kit rows pools path pools_path command} {
    set lines [list "# made by: $command" [join {kit device coefficient term fits values mean spread
        sampling_error reported_error ratio resolved} ,]]
    foreach row $rows {
        lappend lines [join [list $kit [dict get $row device] [dict get $row coefficient] [dict get $row term] \
            [dict get $row fits] [join [lmap value [dict get $row values] {format %.5g $value}] " "] \
            [format %.5g [dict get $row mean]] [format %.4g [dict get $row spread]] \
            [format %.4g [dict get $row sampling]] [format %.4g [dict get $row reported]] \
            [format %.3f [dict get $row ratio]] [dict get $row resolved]] ,]
    }
    asaro::fit::write_lines $path $lines

    set lines [list "# made by: $command" "kit,pool,members,freedom,ratio,low,high,passes"]
    foreach pool $pools {
        lappend lines [join [list $kit [dict get $pool pool] [join [dict get $pool members] "; "] \
            [dict get $pool freedom] [format %.3f [dict get $pool ratio]] [format %.3f [dict get $pool low]] \
            [format %.3f [dict get $pool high]] [dict get $pool passes]] ,]
    }
    asaro::fit::write_lines $pools_path $lines
}
