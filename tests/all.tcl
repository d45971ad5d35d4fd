# tcltest suite of asaro-match; ends with a line "N passed, N failed"

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]

configure -testdir $here -singleproc 1 -tmpdir [file join $root build tests]
file mkdir [file join $root build tests]
if {[llength $argv] > 0} {
    configure -file $argv
}

# The last cleanup, at the end of runAllTests, holds the totals of every file
set passed 0
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}

runAllTests

set problems [llength $::tcltest::failFiles]
if {$problems > 0} {
    puts "test files with errors: [join $::tcltest::failFiles {, }]"
}
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0 || $problems > 0}]
