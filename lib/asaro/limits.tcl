# Reader of the specification's limits files (the TOML subset they are written in).

namespace eval asaro::limits {}

proc asaro::limits::fail {path message} {
    error "limits file $path: $message" {} [list ASARO LIMITS $path]
}

# The limits file of a kit's comparator configuration
proc asaro::limits::for_kit {kit} {
    asaro::kit::get $kit
    return [read [file join [asaro::kit::root] signoff threshold_comparator_$kit.limits.toml]]
}

# Returns a dict with the top keys, and corners and specs as lists of dicts
proc asaro::limits::read {path} {
    if {![file readable $path]} {
        fail $path "cannot be read"
    }
    set text [asaro::ngspice::read_text $path "limits file $path: cannot be read"]

    set result {corners {} specs {}}
    set current ""
    set entry {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> table]} {
            set result [close_entry $result $current $entry]
            if {$table ni {corner spec}} {
                fail $path "line $number: unknown table \[\[$table\]\]"
            }
            set current $table
            set entry {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            fail $path "line $number cannot be read: '$line'"
        }
        if {[catch {value [string trim $value]} parsed]} {
            fail $path "line $number: $parsed"
        }
        if {$current eq ""} {
            dict set result $key $parsed
        } else {
            if {[dict exists $entry $key]} {
                fail $path "line $number: $key is given twice"
            }
            dict set entry $key $parsed
        }
    }
    set result [close_entry $result $current $entry]

    foreach corner [dict get $result corners] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                fail $path "a corner has no $key"
            }
        }
    }
    foreach spec [dict get $result specs] {
        foreach key {name figure} {
            if {![dict exists $spec $key]} {
                fail $path "a spec row has no $key"
            }
        }
    }
    if {[llength [dict get $result corners]] == 0} {
        fail $path "no corner is given"
    }
    return $result
}

proc asaro::limits::close_entry {result table entry} {
    if {$table ne ""} {
        dict lappend result ${table}s $entry
    }
    return $result
}

# One value: a string, number, boolean, array or inline table
proc asaro::limits::value {text} {
    set rest [string trim $text]
    set parsed [parse_value rest]
    set rest [string trim $rest]
    if {$rest ne "" && [string index $rest 0] ne "#"} {
        error "unexpected text '$rest'"
    }
    return $parsed
}

proc asaro::limits::parse_value {textName} {
    upvar 1 $textName text
    set text [string trimleft $text]
    set first [string index $text 0]
    if {$first eq "\""} {
        set end [string first "\"" $text 1]
        if {$end < 0} {
            error "unterminated string"
        }
        set value [string range $text 1 [expr {$end - 1}]]
        set text [string range $text [expr {$end + 1}] end]
        return $value
    }
    if {$first eq "\["} {
        set text [string range $text 1 end]
        set list {}
        while 1 {
            set text [string trimleft $text]
            if {[string index $text 0] eq "\]"} {
                set text [string range $text 1 end]
                return $list
            }
            lappend list [parse_value text]
            set text [string trimleft $text]
            switch -- [string index $text 0] {
                , { set text [string range $text 1 end] }
                \] {}
                default { error "array not closed" }
            }
        }
    }
    if {$first eq "\{"} {
        set text [string range $text 1 end]
        set table {}
        while 1 {
            set text [string trimleft $text]
            if {[string index $text 0] eq "\}"} {
                set text [string range $text 1 end]
                return $table
            }
            if {![regexp {^(\w+)\s*=(.*)$} $text -> key text]} {
                error "inline table not readable"
            }
            dict set table $key [parse_value text]
            set text [string trimleft $text]
            switch -- [string index $text 0] {
                , { set text [string range $text 1 end] }
                \} {}
                default { error "inline table not closed" }
            }
        }
    }
    if {[regexp {^(true|false)(.*)$} $text -> word text]} {
        return [expr {$word eq "true"}]
    }
    if {[regexp {^([-+]?[0-9][0-9_.eE+-]*)(.*)$} $text -> number text]} {
        set number [string map {_ ""} $number]
        if {![string is double -strict $number]} {
            error "'$number' is not a number"
        }
        return $number
    }
    error "value not readable: '$text'"
}

proc asaro::limits::corner {limits name} {
    foreach corner [dict get $limits corners] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "the limits name no corner '$name'"
}

proc asaro::limits::spec {limits name} {
    foreach spec [dict get $limits specs] {
        if {[dict get $spec name] eq $name} {
            return $spec
        }
    }
    error "the limits name no spec row '$name'"
}
