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

cleanupTests
