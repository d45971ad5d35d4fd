# Reader for a design's sizes.tcl, evaluated in a safe interpreter.

namespace eval asaro::sizes {
    variable devices {MB MP MN MN4 MP4}
    variable sources {MT MP3 ML}
}

proc asaro::sizes::fail {path message} {
    error "sizes file $path: $message" {} [list ASARO SIZES $path]
}

proc asaro::sizes::positive {path what value} {
    if {![string is double -strict $value] || $value <= 0} {
        fail $path "$what must be a positive number, not '$value'"
    }
    return $value
}

proc asaro::sizes::count {path what value} {
    if {![string is integer -strict $value] || $value < 1} {
        fail $path "$what must be a whole number of at least 1, not '$value'"
    }
    return [expr {int($value)}]
}

proc asaro::sizes::read {path {kit ""}} {
    variable devices
    variable sources
    if {![file readable $path]} {
        fail $path "cannot be read"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # Parse in a safe interpreter that knows only 'device' and 'units'
    set parser [interp create -safe]
    set result {device {} units {}}
    interp alias $parser device {} asaro::sizes::take_device $path
    interp alias $parser units {} asaro::sizes::take_units $path
    set ::asaro::sizes::collected {}
    if {[catch {$parser eval $text} message]} {
        interp delete $parser
        if {[string match "sizes file *" $message]} {
            error $message {} [list ASARO SIZES $path]
        }
        fail $path "garbled: $message"
    }
    interp delete $parser
    set result $::asaro::sizes::collected

    # Completeness
    foreach name $devices {
        if {![dict exists $result device $name]} {
            fail $path "device $name is missing"
        }
    }
    foreach name $sources {
        if {![dict exists $result units $name]} {
            fail $path "units of $name are missing"
        }
    }

    # The pair array is built of two-finger units in ABBA rows
    set pair [dict get $result device MP]
    set per_row [expr {[dict get $pair nf] / double([dict get $pair rows])}]
    if {[dict get $pair nf] % (2 * [dict get $pair rows]) != 0} {
        fail $path "MP needs an even number of fingers in each of its [dict get $pair rows] rows, not $per_row"
    }

    if {$kit ne ""} {
        check_kit $path $result $kit
    }
    return $result
}

proc asaro::sizes::take_device {path name args} {
    variable devices
    if {$name ni $devices} {
        fail $path "unknown device '$name' (expected one of $devices)"
    }
    if {[dict exists $::asaro::sizes::collected device $name]} {
        fail $path "device $name is given twice"
    }
    if {[llength $args] % 2 != 0} {
        fail $path "device $name: options must come in pairs, got '$args'"
    }
    set size {nf 1 rows 1}
    foreach {option value} $args {
        switch -- $option {
            -w    { dict set size w [positive $path "$name width" $value] }
            -l    { dict set size l [positive $path "$name length" $value] }
            -nf   { dict set size nf [count $path "$name fingers" $value] }
            -rows { dict set size rows [count $path "$name rows" $value] }
            default { fail $path "device $name: unknown option '$option'" }
        }
    }
    foreach key {w l} {
        if {![dict exists $size $key]} {
            fail $path "device $name has no -$key"
        }
    }
    dict set ::asaro::sizes::collected device $name $size
    return
}

proc asaro::sizes::take_units {path name number args} {
    variable sources
    if {[llength $args] > 0} {
        fail $path "units $name: unexpected words '$args'"
    }
    if {$name ni $sources} {
        fail $path "unknown current source '$name' (expected one of $sources)"
    }
    dict set ::asaro::sizes::collected units $name [count $path "units of $name" $number]
    return
}

# Finger widths and lengths against the kit's device limits
proc asaro::sizes::check_kit {path sizes kit} {
    set polarity {MB pmos MP pmos MN nmos MN4 nmos MP4 pmos}
    dict for {name size} [dict get $sizes device] {
        set device [asaro::kit::device $kit [dict get $polarity $name]]
        set finger [expr {double([dict get $size w]) / [dict get $size nf]}]
        if {$finger < [dict get $device wmin]} {
            fail $path "$name finger width $finger um is below the kit's minimum [dict get $device wmin] um"
        }
        if {[dict exists $device wmax] && $finger > [dict get $device wmax]} {
            fail $path "$name finger width $finger um is above the kit's maximum [dict get $device wmax] um; draw more fingers"
        }
        if {[dict get $size l] < [dict get $device lmin]} {
            fail $path "$name length [dict get $size l] um is below the kit's minimum [dict get $device lmin] um"
        }
    }

    # Only the finger widths at which the gm/ID tables are swept
    dict for {name size} [dict get $sizes device] {
        set device [asaro::kit::device $kit [dict get $polarity $name]]
        set finger [expr {double([dict get $size w]) / [dict get $size nf]}]
        if {[lsearch -exact -real [dict get $device widths] $finger] < 0} {
            fail $path "$name finger width $finger um is not one of the widths that the gm/ID tables hold\
                ([join [dict get $device widths] {, }] um)"
        }
    }
}
