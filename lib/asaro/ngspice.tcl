# ngspice runs for asaro-match, each in a folder of its own with the deck as run.sp and
# the log as run.out. A pool runs as many at a time as there are jobs, each ngspice on
# one thread. The readers fail with the run folder's name on any figure or table that
# is missing or unreadable.

namespace eval asaro::ngspice {}

# Pool size from ASARO_JOBS, else OMP_NUM_THREADS, which sign-off sets to the
# cores it grants a command, else the cores this process may use
proc asaro::ngspice::jobs {} {
    foreach variable {ASARO_JOBS OMP_NUM_THREADS} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            continue
        }
        set value $::env($variable)
        if {![string is integer -strict $value] || $value < 1} {
            error "$variable must be a whole number of at least 1, not '$value'"
        }
        return $value
    }
    if {[catch {exec nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
        error "cannot count the cores: set ASARO_JOBS"
    }
    return $cores
}

# Deck text from its parts. Every deck carries its own seed, because the kits
# draw their agauss values while the netlist is parsed, before any .control line.
proc asaro::ngspice::deck {title seed models netlist control} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "a deck needs a seed of at least 1, not '$seed'"
    }
    set lines [list $title ".option seed=$seed"]
    foreach {file section} $models {
        lappend lines ".lib $file $section"
    }
    lappend lines {*}$netlist ".control" "set num_threads=1" {*}$control "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# The log of an earlier run in the folder goes first. A caller that reads a table
# of its own deletes that table before the run.
proc asaro::ngspice::prepare {folder deck kit} {
    file mkdir $folder
    file delete [file join $folder run.out] [file join $folder .spiceinit]
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $deck
    close $channel

    # SG13G2 loads its OSDI models from the kit's .spiceinit, which finds them through PDK
    set environment [list PDK_ROOT=[asaro::kit::pdk_root]]
    if {$kit ne ""} {
        set entry [asaro::kit::get $kit]
        lappend environment PDK=[dict get $entry pdk]
        if {[dict exists $entry spiceinit]} {
            file copy -force [dict get $entry spiceinit] [file join $folder .spiceinit]
        }
    }
    return $environment
}

# Runs every {folder deck kit} of runs, at most jobs at a time, and waits for
# all of them. progress, when given, is called with the count done and the total;
# finished, when given, with the folder of each run that ngspice ended without
# error, ahead of that run's progress. A run that ngspice ends with an error fails
# the pool once all have stopped, naming the folder of the first failure and
# counting the rest. An error of either command starts no further run: the runs
# still going are waited for and handed to finished, and then the first error of
# a run or a command is raised.
proc asaro::ngspice::pool {runs {progress ""} {jobs ""} {finished ""}} {
    variable state
    if {$jobs eq ""} {
        set jobs [jobs]
    }
    set queue {}
    foreach run $runs {
        lassign $run folder deck kit
        lappend queue [list $folder [prepare $folder $deck $kit]]
    }

    array unset state
    set state(running) 0
    set state(ended) {}
    set total [llength $queue]
    set done 0
    set failures {}
    set first ""
    set stopped 0
    while {$state(running) > 0 || (!$stopped && [llength $queue] > 0)} {
        while {!$stopped && $state(running) < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue next]
            start {*}$next
        }
        if {[llength $state(ended)] == 0} {
            vwait [namespace current]::state(ended)
        }

        # The commands run here and not in the file handler, so that an error
        # of theirs reaches this loop
        while {[llength $state(ended)] > 0} {
            set state(ended) [lassign $state(ended) end]
            lassign $end folder failure
            incr done
            if {$failure ne ""} {
                lappend failures [list $folder $failure]
                if {$first eq ""} {
                    set first ngspice
                }
            } elseif {$finished ne "" && [catch {{*}$finished $folder} message options]} {
                if {$first eq ""} {
                    set first [list $message $options]
                }
                set stopped 1
            }
            if {$progress ne "" && !$stopped && [catch {{*}$progress $done $total} message options]} {
                if {$first eq ""} {
                    set first [list $message $options]
                }
                set stopped 1
            }
        }
    }

    if {$first ne "" && $first ne "ngspice"} {
        lassign $first message options
        return -options $options $message
    }
    if {[llength $failures] > 0} {
        lassign [lindex $failures 0] folder message
        set others [expr {[llength $failures] - 1}]
        set tail [expr {$others > 0 ? " (and $others more failed runs)" : ""}]
        error "ngspice failed in $folder: $message$tail" {} [list ASARO NGSPICE $folder]
    }
}

# The shell stays until ngspice ends and then prints its exit status, so the
# end of the pipe marks the end of the run
proc asaro::ngspice::start {folder environment} {
    variable state
    set command [list env {*}$environment sh -c \
        {cd "$1" && ngspice -b run.sp > run.out 2>&1; echo "ngspice status $?"} sh $folder]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    set state(output,$channel) ""
    fileevent $channel readable [list [namespace current]::finish $channel $folder]
    incr state(running)
}

# Records the end of one run for the pool's loop, with its failure or ""
proc asaro::ngspice::finish {channel folder} {
    variable state
    append state(output,$channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    set output $state(output,$channel)
    unset state(output,$channel)
    fconfigure $channel -blocking 1
    set failure ""
    if {[catch {close $channel} message]} {
        set failure $message
    } elseif {![regexp {ngspice status (\d+)} $output -> status]} {
        set failure "no exit status: [string trim $output]"
    } elseif {$status != 0} {
        set failure "exit status $status, see run.out"
    }
    incr state(running) -1
    lappend state(ended) [list $folder $failure]
}

# Runs deck in folder and returns a dict of the named values
proc asaro::ngspice::run {folder deck names {kit ""}} {
    pool [list [list $folder $deck $kit]] "" 1
    return [read_values $folder $names]
}

# Values printed as "name = number" in the log of a run. A missing value, one
# printed twice or one that is no number is an error naming the folder.
proc asaro::ngspice::read_values {folder names} {
    set text [read_text [file join $folder run.out] "ngspice left no output in $folder"]

    set values {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (.*)\$" $text]
        if {[llength $found] == 0} {
            error "no value of $name in $folder" {} [list ASARO NGSPICE $folder]
        }
        if {[llength $found] > 2} {
            error "$name is printed more than once in $folder" {} [list ASARO NGSPICE $folder]
        }
        set value [string trim [lindex $found 1]]
        if {![string is double -strict $value]} {
            error "$name in $folder is not a number: '$value'" {} [list ASARO NGSPICE $folder]
        }
        dict set values $name $value
    }
    return $values
}

# A table that wrdata wrote with wr_singlescale and wr_vecnames set: a header of
# vector names, then one row of numbers per sweep point. Returns a dict of each
# name to its column. rows, when given, is the number of rows the sweep must have.
proc asaro::ngspice::read_table {path {rows ""}} {
    set folder [file dirname $path]
    set text [read_text $path "ngspice wrote no table [file tail $path] in $folder"]
    set lines [split [string trim $text] \n]
    set names [lindex $lines 0]
    if {[llength $names] < 2} {
        error "table [file tail $path] in $folder has no header of vector names" {} \
            [list ASARO NGSPICE $folder]
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "table [file tail $path] in $folder names a vector twice" {} [list ASARO NGSPICE $folder]
    }

    set width [llength $names]
    set columns [lrepeat $width {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != $width} {
            error "line $number of [file tail $path] in $folder does not have $width numbers" {} \
                [list ASARO NGSPICE $folder]
        }
        set index 0
        foreach value $line {
            if {![string is double -strict $value]} {
                error "line $number of [file tail $path] in $folder holds '$value', not a number" {} \
                    [list ASARO NGSPICE $folder]
            }
            lset columns $index end+1 $value
            incr index
        }
    }

    set found [expr {[llength $lines] - 1}]
    if {$found == 0 || ($rows ne "" && $found != $rows)} {
        set wanted [expr {$rows eq "" ? "at least one" : $rows}]
        error "table [file tail $path] in $folder has $found rows, not $wanted" {} \
            [list ASARO NGSPICE $folder]
    }

    set table {}
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

proc asaro::ngspice::read_text {path message} {
    if {![file readable $path]} {
        error $message {} [list ASARO NGSPICE [file dirname $path]]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
