# One ngspice run in a folder of its own, and the figures it prints as "name = number".

namespace eval asaro::ngspice {}

# Runs deck in folder and returns a dict of the named values. A failed run, a
# missing value or one that is no number is an error that names the folder.
proc asaro::ngspice::run {folder deck names {kit ""}} {
    file mkdir $folder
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

    if {[catch {
        exec env {*}$environment sh -c {cd "$1" && exec ngspice -b run.sp > run.out 2>&1} sh $folder
    } message]} {
        error "ngspice failed in $folder: $message" {} [list ASARO NGSPICE $folder]
    }
    return [read_values $folder $names]
}

proc asaro::ngspice::read_values {folder names} {
    set log [file join $folder run.out]
    if {![file readable $log]} {
        error "ngspice left no output in $folder" {} [list ASARO NGSPICE $folder]
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel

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
