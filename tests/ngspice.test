package require tcltest 2.5
namespace import ::tcltest::*
package require asaro

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc case_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# 1 V over 3 k and 1 k gives 0.25 V by hand
test ngspice-1.1 {a printed value is read as ngspice gives it} -setup {
    set folder [makeDirectory ngspice_divider]
} -body {
    set values [asaro::ngspice::run $folder [case_text [file join $cases ngspice_divider.sp]] {middle}]
    expr {abs([dict get $values middle] - 0.25) < 1e-6}
} -cleanup {
    removeDirectory ngspice_divider
} -result 1

test ngspice-1.2 {a value that is not printed is an error naming the folder} -setup {
    set folder [makeDirectory ngspice_missing]
} -body {
    asaro::ngspice::run $folder [case_text [file join $cases ngspice_divider.sp]] {middle top}
} -cleanup {
    removeDirectory ngspice_missing
} -returnCodes error -match glob -result {no value of top in */ngspice_missing}

test ngspice-1.3 {a value that is no number is an error} -setup {
    set folder [makeDirectory ngspice_garbled]
} -body {
    asaro::ngspice::run $folder [case_text [file join $cases ngspice_divider.sp]] {label}
} -cleanup {
    removeDirectory ngspice_garbled
} -returnCodes error -match glob -result {label in */ngspice_garbled is not a number: 'none'}

test ngspice-1.4 {a value printed twice is an error, not a pick} -setup {
    set folder [makeDirectory ngspice_twice]
} -body {
    asaro::ngspice::run $folder [case_text [file join $cases ngspice_divider.sp]] {twice}
} -cleanup {
    removeDirectory ngspice_twice
} -returnCodes error -match glob -result {twice is printed more than once in */ngspice_twice}

test ngspice-1.5 {a run that ngspice stops is an error naming the folder} -setup {
    set folder [makeDirectory ngspice_broken]
} -body {
    asaro::ngspice::run $folder [case_text [file join $cases ngspice_broken.sp]] {middle}
} -cleanup {
    removeDirectory ngspice_broken
} -returnCodes error -match glob -result {ngspice failed in */ngspice_broken: *}

test ngspice-1.6 {a run on SG13G2 gets the kit's start-up file} -setup {
    set folder [makeDirectory ngspice_sg13g2]
} -body {
    asaro::ngspice::run $folder [case_text [file join $cases ngspice_divider.sp]] {middle} sg13g2
    file exists [file join $folder .spiceinit]
} -cleanup {
    removeDirectory ngspice_sg13g2
} -result 1

test ngspice-1.7 {an unknown kit fails before ngspice runs} -setup {
    set folder [makeDirectory ngspice_nokit]
} -body {
    asaro::ngspice::run $folder [case_text [file join $cases ngspice_divider.sp]] {middle} nokit
} -cleanup {
    removeDirectory ngspice_nokit
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

proc with_environment {settings script} {
    set saved {}
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    try {
        uplevel 1 $script
    } finally {
        foreach {name value} $settings {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
}

test ngspice-2.1 {the pool size comes from ASARO_JOBS, else OMP_NUM_THREADS, else the cores} -body {
    list \
        [with_environment {ASARO_JOBS 3 OMP_NUM_THREADS 2} {asaro::ngspice::jobs}] \
        [with_environment {ASARO_JOBS "" OMP_NUM_THREADS 2} {asaro::ngspice::jobs}] \
        [expr {[with_environment {ASARO_JOBS "" OMP_NUM_THREADS ""} {asaro::ngspice::jobs}] == [exec nproc]}]
} -result {3 2 1}

test ngspice-2.2 {a pool size that is no whole number is refused} -body {
    with_environment {ASARO_JOBS 0} {asaro::ngspice::jobs}
} -returnCodes error -result {ASARO_JOBS must be a whole number of at least 1, not '0'}

test ngspice-2.3 {a failed run among good ones fails the pool once all have run} -setup {
    set folder [makeDirectory ngspice_pool]
} -body {
    set good [case_text [file join $cases ngspice_divider.sp]]
    set broken [case_text [file join $cases ngspice_broken.sp]]
    set runs [list [list [file join $folder one] $good ""] [list [file join $folder two] $broken ""] \
        [list [file join $folder three] $good ""]]
    set code [catch {asaro::ngspice::pool $runs "" 2} message]
    list $code [string match "ngspice failed in */ngspice_pool/two: *" $message] \
        [dict get [asaro::ngspice::read_values [file join $folder three] middle] middle]
} -cleanup {
    removeDirectory ngspice_pool
} -result {1 1 0.25}

test ngspice-2.4 {the pool reports its progress after each run} -setup {
    set folder [makeDirectory ngspice_progress]
    set ::reports {}
} -body {
    set good [case_text [file join $cases ngspice_divider.sp]]
    asaro::ngspice::pool [list [list [file join $folder one] $good ""] [list [file join $folder two] $good ""]] \
        {apply {{done total} {lappend ::reports $done/$total}}} 2
    set ::reports
} -cleanup {
    removeDirectory ngspice_progress
} -result {1/2 2/2}

test ngspice-2.5 {a deck carries its own seed and one thread} -body {
    set deck [asaro::ngspice::deck "title line" 42 {models.lib tt} {"r1 a 0 1k"} {"op"}]
    list [lindex [split $deck \n] 0] [regexp {\n.option seed=42\n} $deck] [regexp {\nset num_threads=1\n} $deck] \
        [regexp {\n.lib models.lib tt\n} $deck]
} -result {{title line} 1 1 1}

test ngspice-2.6 {a deck without a seed is refused} -body {
    asaro::ngspice::deck "title line" 0 {} {} {}
} -returnCodes error -result {a deck needs a seed of at least 1, not '0'}

cleanupTests
