package require tcltest 2.5
namespace import ::tcltest::*
package require asaro

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

test limits-1.1 {the SKY130 limits: nine corners and the rows of the specification} -body {
    set limits [asaro::limits::for_kit sky130]
    list [llength [dict get $limits corners]] [dict get [asaro::limits::corner $limits ss_cold] res] \
        [dict get [asaro::limits::spec $limits offset_sigma] corners] \
        [dict get [asaro::limits::spec $limits delay] at] \
        [dict get [asaro::limits::spec $limits offset_sigma_stretch] stretch]
} -result {9 high {tt ss_cold ss_hot ff_cold ff_hot} {vcm {0.3 0.6 0.9}} 1}

test limits-1.2 {the SG13G2 limits: nine corners at 1.2 V} -body {
    set limits [asaro::limits::for_kit sg13g2]
    list [llength [dict get $limits corners]] [dict get [asaro::limits::corner $limits ff_hot] vdd]
} -result {9 1.2}

test limits-1.3 {an unknown kit fails with its name} -body {
    asaro::limits::for_kit nokit
} -returnCodes error -result {unknown kit 'nokit': the kit table knows sg13g2, sky130}

test limits-2.1 {a missing file fails} -body {
    asaro::limits::read [file join $cases no_such_limits.toml]
} -returnCodes error -match glob -result {limits file */no_such_limits.toml: cannot be read}

test limits-2.2 {a line that is no key and value fails with its number} -body {
    asaro::limits::read [file join $cases limits_garbled.toml]
} -returnCodes error -match glob -result {limits file *: line 7 cannot be read: 'process tt'}

test limits-2.3 {a corner without a temperature fails} -body {
    asaro::limits::read [file join $cases limits_no_temperature.toml]
} -returnCodes error -match glob -result {limits file *: a corner has no temp}

test limits-2.4 {a key given twice fails} -body {
    asaro::limits::read [file join $cases limits_twice.toml]
} -returnCodes error -match glob -result {limits file *: line 9: vdd is given twice}

test limits-2.5 {an unknown table fails} -body {
    asaro::limits::read [file join $cases limits_unknown_table.toml]
} -returnCodes error -match glob -result {limits file *: line 4: unknown table \[\[goal\]\]}

test limits-2.6 {values: strings, numbers, booleans, arrays and inline tables} -body {
    list [asaro::limits::value {"ss"}] [asaro::limits::value {-40}] [asaro::limits::value {1_000}] \
        [asaro::limits::value true] [asaro::limits::value {["a", "b"]}] \
        [asaro::limits::value {{vcm = [0.3, 0.6], vdd = 1.0}}] [asaro::limits::value {2.0 # at most}]
} -result {ss -40 1000 1 {a b} {vcm {0.3 0.6} vdd 1.0} 2.0}

test limits-2.7 {an unclosed array or string fails} -body {
    list [catch {asaro::limits::value {[1, 2}} one] $one [catch {asaro::limits::value {"ss}} two] $two
} -result {1 {array not closed} 1 {unterminated string}}

test limits-2.8 {an unknown corner or row is named} -body {
    set limits [asaro::limits::for_kit sky130]
    list [catch {asaro::limits::corner $limits tt_hot} one] $one [catch {asaro::limits::spec $limits gain} two] $two
} -result {1 {the limits name no corner 'tt_hot'} 1 {the limits name no spec row 'gain'}}

cleanupTests
