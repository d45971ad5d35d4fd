package require tcltest 2.5
namespace import ::tcltest::*
package require asaro

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set default_build $asaro::fit::build

# The smallest fit with MOS and bipolar items: the fit and edge geometries of
# both MOS devices and the fit multiplicities of npn13G2, one deck each at 20 pairs
set small {-temperatures 25 -pairs 20 -groups {fit edge}}
set command "asaro::fit::kit sg13g2 $small"

proc case_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc small_fit {args} {
    asaro::fit::kit sg13g2 {*}$::small {*}$args
}

proc tables {result folder} {
    asaro::fit::write $result $folder $::command
    asaro::fit::write_bipolar $result $folder $::command
    return $folder
}

# The uninterrupted fit, run once with its own cache: its tables and its count of decks
proc reference {} {
    global uninterrupted
    if {![info exists uninterrupted]} {
        set build [makeDirectory resume_reference]
        set saved $asaro::fit::build
        set asaro::fit::build $build
        set ::reports {}
        try {
            set result [small_fit -progress report]
        } finally {
            set asaro::fit::build $saved
        }
        set uninterrupted [dict create build $build tables [tables $result [file join $build tables]] \
            decks [decks]]
    }
    return $uninterrupted
}

proc report {done total} {
    lappend ::reports $done/$total
}

# The decks that the last pool ran, from the reports of its progress
proc decks {} {
    if {[llength $::reports] == 0} {
        return 0
    }
    return [lindex [split [lindex $::reports end] /] 1]
}

# Every file of two folders byte for byte; "same", or what differs
proc compare_tables {first second} {
    set names [lsort [lmap path [glob -nocomplain -directory $first *] {file tail $path}]]
    set others [lsort [lmap path [glob -nocomplain -directory $second *] {file tail $path}]]
    if {[llength $names] == 0 || $names ne $others} {
        return "files differ: {$names} against {$others}"
    }
    set differ {}
    foreach name $names {
        set one [open [file join $first $name] rb]
        set two [open [file join $second $name] rb]
        if {[read $one] ne [read $two]} {
            lappend differ $name
        }
        close $one
        close $two
    }
    return [expr {[llength $differ] == 0 ? "same" : "differ: $differ"}]
}

proc caches {build} {
    lsort [glob -nocomplain [file join $build fit * * * *.dict]]
}

# The run folder of a cache file, as place names both
proc run_folder {build cache} {
    lassign [lrange [file split $cache] end-3 end] kit device geometry name
    return [file join $build runs fit $kit $device $geometry [file rootname $name]]
}

# A progress command that stops the fit after count decks, noting the cache files there are then
proc stop_after {count build done total} {
    if {$done == $count} {
        set ::reported [caches $build]
        error "stopped after $done of $total decks"
    }
}

# Interruption and resume

test resume-1.1 {a fit stopped part way resumes from the decks it finished and gives the uninterrupted tables} -setup {
    set build [makeDirectory resume_stopped]
    set asaro::fit::build $build
    set ::reported {}
} -body {
    set whole [dict get [reference] decks]
    set stopped [catch {small_fit -progress [list stop_after 5 $build]} message]
    set cached [caches $build]

    # A deck that ran again would write its run.sp anew
    set found [lmap cache $::reported {file exists [file join [run_folder $build $cache] run.sp]}]
    foreach cache $::reported {
        file delete [file join [run_folder $build $cache] run.sp]
    }
    set ::reports {}
    set result [small_fit -progress report]
    set rerun [lmap cache $::reported {file exists [file join [run_folder $build $cache] run.sp]}]

    list $stopped [expr {$message eq "stopped after 5 of $whole decks"}] [llength $::reported] \
        [lsort -unique $found] [expr {[llength $cached] >= 5}] [expr {[decks] == $whole - [llength $cached]}] \
        [lsort -unique $rerun] [compare_tables [dict get [reference] tables] [tables $result [file join $build tables]]]
} -cleanup {
    set asaro::fit::build $default_build
    removeDirectory resume_stopped
} -result {1 1 5 1 1 1 0 same}

# Damaged cache files

test resume-2.1 {a record cut part way, empty, garbled or only left as .new is not read, and its deck reruns} -setup {
    set build [makeDirectory resume_damaged]
    file copy [file join [dict get [reference] build] fit] $build
    set asaro::fit::build $build
} -body {
    set mos [lsearch -all -inline -glob [caches $build] */sg13_lv_*]
    set bipolar [lsearch -all -inline -glob [caches $build] */npn13G2/*]
    lassign $mos spaced empty garbled beside
    lassign $bipolar cut moved
    set text [case_text $cut]
    write_text $cut [string range $text 0 [expr {[string length $text] / 2}]]

    # Cut at the space before a key, the record still parses as a dict with its crc
    set text [case_text $spaced]
    set end [expr {[string first " dvt_mv " $text] - 1}]
    write_text $spaced "[string range $text 0 $end]\n"
    set parsed [expr {[dict get [string range $text 0 $end] crc] == [dict get $text crc]}]

    write_text $empty ""
    set text [case_text $garbled]
    regexp -indices {sigma_dvt_mv (\d)} $text -> digit
    write_text $garbled [string replace $text {*}$digit [expr {([string index $text [lindex $digit 0]] + 1) % 10}]]
    file rename $moved $moved.new
    write_text $beside.new "garbled"

    set ::reports {}
    set result [small_fit -progress report]
    list $parsed [decks] [compare_tables [dict get [reference] tables] [tables $result [file join $build tables]]]
} -cleanup {
    set asaro::fit::build $default_build
    removeDirectory resume_damaged
} -result {1 5 same}

test resume-2.2 {a whole record written before the check line is still read} -setup {
    set build [makeDirectory resume_legacy]
    file copy [file join [dict get [reference] build] fit] $build
    set asaro::fit::build $build
} -body {
    foreach cache [list [lindex [caches $build] 0] [lindex [caches $build] end]] {
        set lines [split [case_text $cache] \n]
        write_text $cache "[lindex $lines 0]\n"
    }
    set ::reports {}
    set result [small_fit -progress report]
    list [decks] [compare_tables [dict get [reference] tables] [tables $result [file join $build tables]]]
} -cleanup {
    set asaro::fit::build $default_build
    removeDirectory resume_legacy
} -result {0 same}

# The pool's stop on an error of its commands

proc divider_runs {folder count} {
    set deck [case_text [file join $::cases ngspice_divider.sp]]
    set runs {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend runs [list [file join $folder run$i] $deck ""]
    }
    return $runs
}

proc started {runs} {
    set count 0
    foreach run $runs {
        if {[file exists [file join [lindex $run 0] run.out]]} {
            incr count
        }
    }
    return $count
}

# Notes each folder with the command that called it
proc note {folder} {
    lappend ::finished [list $folder [namespace tail [lindex [info level -1] 0]]]
}

test resume-3.1 {an error of progress starts no further run, and the runs still going reach finished} -setup {
    set folder [makeDirectory resume_pool_progress]
    set ::finished {}
} -body {
    set runs [divider_runs $folder 6]
    set code [catch {asaro::ngspice::pool $runs {apply {{done total} {error "stopped at $done of $total"}}} 2 note} \
        message]
    list $code $message [started $runs] [llength $::finished] [lsort -unique [lmap entry $::finished {lindex $entry 1}]]
} -cleanup {
    removeDirectory resume_pool_progress
} -result {1 {stopped at 1 of 6} 2 2 pool}

test resume-3.2 {an error of finished stops the pool the same way, and the first error is raised} -setup {
    set folder [makeDirectory resume_pool_finished]
    set ::finished {}
} -body {
    set runs [divider_runs $folder 6]
    set code [catch {asaro::ngspice::pool $runs "" 2 {apply {{folder} {
        lappend ::finished $folder
        error "no room for $folder"
    }}}} message]
    list $code [expr {$message eq "no room for [lindex $::finished 0]"}] [started $runs] [llength $::finished]
} -cleanup {
    removeDirectory resume_pool_finished
} -result {1 1 2 2}

test resume-3.3 {a failed run is not handed to finished and fails the pool as before} -setup {
    set folder [makeDirectory resume_pool_failed]
    set ::finished {}
} -body {
    set good [case_text [file join $cases ngspice_divider.sp]]
    set broken [case_text [file join $cases ngspice_broken.sp]]
    set runs [list [list [file join $folder one] $good ""] [list [file join $folder two] $broken ""] \
        [list [file join $folder three] $good ""]]
    set code [catch {asaro::ngspice::pool $runs "" 2 note} message options]
    list $code [string match "ngspice failed in */resume_pool_failed/two: *" $message] \
        [expr {[dict get $options -errorcode] eq [list ASARO NGSPICE [file join $folder two]]}] \
        [lsort [lmap entry $::finished {file tail [lindex $entry 0]}]]
} -cleanup {
    removeDirectory resume_pool_failed
} -result {1 1 1 {one three}}

# An item that cannot be extracted

# An enter trace of read_table: garbles the first number of line 3 of a pair
# table in the folders of ::garbled before it is read
proc garble {command operation} {
    set path [lindex $command 1]
    if {[file dirname $path] in $::garbled} {
        set lines [split [case_text $path] \n]
        lset lines 2 [lreplace [lindex $lines 2] 0 0 1.2e-0x]
        write_text $path [join $lines \n]
    }
}

test resume-4.1 {a garbled table fails the fit after the other items are cached, naming the first such item} -setup {
    set build [makeDirectory resume_garbled]
    set asaro::fit::build $build
    set jobs [expr {[info exists ::env(ASARO_JOBS)] ? $::env(ASARO_JOBS) : ""}]

    # One job, so that the first garbled item ends first
    set ::env(ASARO_JOBS) 1
    trace add execution asaro::ngspice::read_table enter garble
} -body {
    set items {}
    foreach {polarity geometry} {nmos {2 2} nmos {4 2} pmos {2 2} pmos {4 2}} {
        lappend items [list sg13g2 $polarity $geometry 25 20 [asaro::pairs::seed 1 $polarity {*}$geometry]]
    }
    set places [lmap item $items {asaro::fit::place {*}$item}]
    set ::garbled [list [lindex $places 0 1] [lindex $places 2 1]]
    set code [catch {asaro::fit::measure $items} message]
    set named [expr {$message eq "line 3 of pairs.txt in [lindex $places 0 1] holds '1.2e-0x', not a number"}]
    set cached [lmap place $places {file exists [lindex $place 0]}]
    set kept [lmap place $places {file exists [file join [lindex $place 1] pairs.txt]}]

    set ::garbled {}
    set ::reports {}
    set records [asaro::fit::measure $items report]
    set asaro::fit::build [dict get [reference] build]
    set whole [asaro::fit::measure $items]
    list $code $named $cached $kept [decks] [expr {$records eq $whole}]
} -cleanup {
    trace remove execution asaro::ngspice::read_table enter garble
    if {$jobs eq ""} {
        unset ::env(ASARO_JOBS)
    } else {
        set ::env(ASARO_JOBS) $jobs
    }
    set asaro::fit::build $default_build
    removeDirectory resume_garbled
} -result {1 1 {0 1 0 1} {1 0 1 0} 2 1}

removeDirectory resume_reference
cleanupTests
