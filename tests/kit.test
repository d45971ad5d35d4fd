package require tcltest 2.5
namespace import ::tcltest::*
package require asaro

test kit-1.1 {the SKY130 entry resolves to files on this machine} -body {
    set entry [asaro::kit::get sky130]
    list [dict get $entry supply] [file exists [lindex [dict get $entry models] 0]] \
        [dict get [dict get $entry pmos] name]
} -result {1.8 1 sky130_fd_pr__pfet_01v8}

test kit-1.6 {the SG13G2 entry carries the kit's .spiceinit} -body {
    set entry [asaro::kit::get sg13g2]
    list [dict get $entry supply] [file exists [dict get $entry spiceinit]] [dict get [dict get $entry nmos] name]
} -result {1.2 1 sg13_lv_nmos}

test kit-1.2 {an unknown kit name is refused} -body {
    asaro::kit::get nokit
} -returnCodes error -match glob -result {unknown kit 'nokit': the kit table knows sg13g2, sky130}

test kit-1.3 {a kit missing from the machine names its path} -setup {
    set saved $asaro::kit::table
    asaro::kit::define nokit [dict replace [dict get $asaro::kit::table sky130] pdk nokit]
} -body {
    asaro::kit::get nokit
} -cleanup {
    set asaro::kit::table $saved
} -returnCodes error -result "kit 'nokit' is not on this machine: missing [file join [asaro::kit::pdk_root] nokit]"

test kit-1.4 {a missing model file is named} -setup {
    set saved $asaro::kit::table
    asaro::kit::define nokit [dict replace [dict get $asaro::kit::table sky130] \
        models sky130A/libs.tech/combined/nokit.lib.spice]
} -body {
    asaro::kit::get nokit
} -cleanup {
    set asaro::kit::table $saved
} -returnCodes error -match glob -result "kit 'nokit' is incomplete: missing */sky130A/libs.tech/combined/nokit.lib.spice"

test kit-1.5 {device polarity is checked} -body {
    asaro::kit::device sky130 cmos
} -returnCodes error -result {device polarity must be nmos or pmos, not 'cmos'}

cleanupTests
