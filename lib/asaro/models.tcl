# Model scan: the statistical terms of one device in a kit's own model text.

namespace eval asaro::models {
    # Instance parameter and the class of the term that feeds it
    variable classes {
        delvto threshold  delvt threshold  vth0 threshold  vth threshold  dvt0 threshold
        factuo current_factor  mulu0 current_factor  u0 current_factor
        w geometry  l geometry
        area bipolar  is bipolar
    }

    # SPICE functions and the expr functions they become
    variable functions {
        sqrt sqrt  max max  min min  abs abs  exp exp  log log  ln log
        pow pow  floor floor  ceil ceil
    }

    # SPICE scale suffixes; any other letters after a number are a unit and ignored
    variable suffixes {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}

    # The two geometries (W L in um) at which scan evaluates every term: the first
    # gives a term's amplitude key, and a plain area law is the same at both
    variable probes {{1 1} {4 9}}

    # Files read during one load, by normalized path
    variable files {}
}

proc asaro::models::fail {message {what ""}} {
    error $message {} [list ASARO MODELS $what]
}

# Loads section of the model library file as ngspice would: the lines between
# ".lib section" and ".endl", with .include FILE and .lib FILE SECTION followed
# recursively. Returns a list of logical lines, each a pair {text where}: the
# text with comments dropped and "+" lines joined on, and where a flat list of
# offset and file:line, one pair for each physical line joined into the text.
proc asaro::models::load {file section} {
    variable files
    set files {}
    try {
        return [section_lines [file normalize $file] $section 0]
    } finally {
        set files {}
    }
}

proc asaro::models::section_lines {path section depth} {
    set lines [file_lines $path]
    set start -1
    set end -1
    set index 0
    foreach entry $lines {
        set text [lindex $entry 0]
        set word [first_word $text]
        if {$word eq ".lib" || $word eq ".endl"} {
            set words [directive $text]
            if {$start < 0 && $word eq ".lib" && [llength $words] == 2
                    && [string equal -nocase [lindex $words 1] $section]} {
                set start $index
            } elseif {$start >= 0 && $word eq ".endl"} {
                set end $index
                break
            }
        }
        incr index
    }
    if {$start < 0} {
        fail "section '$section' is not in $path" $path
    }
    if {$end < 0} {
        fail "section '$section' in $path has no .endl" $path
    }
    return [expand $path [lrange $lines [expr {$start + 1}] [expr {$end - 1}]] $depth]
}

# The lines of one file's text with its .include and .lib references put in
# place; sections that the file defines are left out, as ngspice does.
proc asaro::models::expand {path lines depth} {
    if {$depth > 30} {
        fail "model files include each other more than 30 deep at $path" $path
    }
    set folder [file dirname $path]
    set result {}
    set skipping 0
    foreach entry $lines {
        set text [lindex $entry 0]
        if {[string index $text 0] ne "."} {
            if {!$skipping} {
                lappend result $entry
            }
            continue
        }
        set word [first_word $text]
        if {$skipping} {
            if {$word eq ".endl"} {
                set skipping 0
            }
            continue
        }
        if {$word in {.include .inc .lib}} {
            set words [directive $text]
        }
        switch -- $word {
            .include - .inc {
                if {[llength $words] < 2} {
                    fail "[where_text $entry 0]: .include names no file" $path
                }
                set included [file normalize [file join $folder [lindex $words 1]]]
                lappend result {*}[expand $included [file_lines $included] [expr {$depth + 1}]]
            }
            .lib {
                if {[llength $words] == 2} {
                    set skipping 1
                } elseif {[llength $words] >= 3} {
                    set library [file normalize [file join $folder [lindex $words 1]]]
                    lappend result {*}[section_lines $library [lindex $words 2] [expr {$depth + 1}]]
                }
            }
            default {
                lappend result $entry
            }
        }
    }
    return $result
}

# The directive that starts a line, in lower case, or "" for any other line
proc asaro::models::first_word {text} {
    if {[string index $text 0] ne "." || ![regexp {^\S+} $text word]} {
        return ""
    }
    return [string tolower $word]
}

# A dot line as words: the directive in lower case, then its arguments without quotes
proc asaro::models::directive {text} {
    set words [regexp -all -inline {"[^"]*"|'[^']*'|\S+} $text]
    set result [list [string tolower [lindex $words 0]]]
    foreach word [lrange $words 1 end] {
        lappend result [string trim $word {"'}]
    }
    return $result
}

# The logical lines of one file, read once per load
proc asaro::models::file_lines {path} {
    variable files
    if {[dict exists $files $path]} {
        return [dict get $files $path]
    }
    if {![file isfile $path]} {
        fail "model file $path does not exist" $path
    }
    set channel [open $path r]
    # Model text is ASCII, with a stray Latin-1 byte in some comments
    fconfigure $channel -encoding iso8859-1
    set data [read $channel]
    close $channel

    set lines {}
    set text ""
    set where {}
    set number 0
    foreach line [split $data \n] {
        incr number
        set line [string trim $line]
        set first [string index $line 0]
        if {$first eq "" || $first eq "*"} {
            continue
        }
        if {[string first ";" $line] >= 0 || [string first "\$" $line] >= 0} {
            regsub {(^|\s);.*$|(^|\s)\$(\s.*)?$} $line {} line
            set line [string trimright $line]
            if {$line eq ""} {
                continue
            }
        }
        # A continuation line joins the line before it, across comment lines
        if {$first eq "+"} {
            if {$text ne ""} {
                append text " "
                lappend where [string length $text] $path:$number
                append text [string trim [string range $line 1 end]]
            }
            continue
        }
        if {$text ne ""} {
            lappend lines [list $text $where]
        }
        set text $line
        set where [list 0 $path:$number]
    }
    if {$text ne ""} {
        lappend lines [list $text $where]
    }
    dict set files $path $lines
    return $lines
}

# file:line of the physical line that holds offset of a logical line
proc asaro::models::where_text {entry offset} {
    set found ""
    foreach {start source} [lindex $entry 1] {
        if {$start > $offset} {
            break
        }
        set found $source
    }
    return $found
}

# The name=value assignments of a logical line, from the first one on, as a
# list of {name value offset}; names in lower case. A value runs to the next
# name= at the top level, so "{a} + b*agauss(0,1,1)" stays one value.
proc asaro::models::assignments {text} {
    set found {}
    set pattern {(?:^|[\s,])([A-Za-z_][A-Za-z0-9_]*)\s*=(?!=)}
    foreach {whole name} [regexp -all -indices -inline $pattern $text] {
        set prefix [string range $text 0 [expr {[lindex $name 0] - 1}]]
        # Only at the top level: not inside quotes, braces or parentheses
        if {[regexp -all {'} $prefix] % 2 != 0
                || [regexp -all {[({]} $prefix] != [regexp -all {[)}]} $prefix]} {
            continue
        }
        lappend found [list [lindex $name 0] [lindex $name 1] [lindex $whole 1]]
    }
    set result {}
    set count [llength $found]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $found $i] start stop equals
        if {$i + 1 < $count} {
            set next [expr {[lindex $found $i+1 0] - 1}]
        } else {
            set next end
        }
        set name [string tolower [string range $text $start $stop]]
        set value [string trim [string range $text [expr {$equals + 1}] $next] " \t,"]
        lappend result [list $name $value $start]
    }
    return $result
}

# Every agauss or gauss call in text, at any depth, as {start end} index pairs
proc asaro::models::calls {text} {
    set result {}
    foreach match [regexp -all -indices -inline -nocase {\m(?:a?gauss)\s*\(} $text] {
        lassign $match start open
        set end [closing $text $open]
        if {$end < 0} {
            fail "garbled expression '$text': unbalanced parentheses" syntax
        }
        lappend result [list $start $end]
    }
    return $result
}

# Index of the parenthesis that closes the one at open, or -1
proc asaro::models::closing {text open} {
    set depth 0
    set length [string length $text]
    for {set i $open} {$i < $length} {incr i} {
        switch -- [string index $text $i] {
            ( { incr depth }
            ) {
                incr depth -1
                if {$depth == 0} {
                    return $i
                }
            }
        }
    }
    return -1
}

# Names used in an expression, not counting functions, numbers and their
# suffixes. Text that is no expression gives its words: only an evaluation
# needs to refuse it.
proc asaro::models::names {text} {
    set text [unquote $text]
    if {[catch {tokens $text} list]} {
        set list {}
        foreach word [regexp -all -inline {\m[A-Za-z_][A-Za-z0-9_]*\M(?!\s*\()} $text] {
            lappend list [string tolower $word] name
        }
    }
    set result {}
    foreach {token kind} $list {
        if {$kind eq "name" && $token ni $result} {
            lappend result $token
        }
    }
    return $result
}

# An expression as a flat list of token and kind: number (already in plain
# form), name and function (lower case), or operator. Anything else is an error.
proc asaro::models::tokens {text {shown ""}} {
    variable suffixes
    if {$shown eq ""} {
        set shown $text
    }
    set result {}
    set rest [string trim $text]
    while {$rest ne ""} {
        if {[regexp {^\s+} $rest space]} {
            set rest [string range $rest [string length $space] end]
            continue
        }
        if {[regexp -nocase {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)([a-z_][a-z0-9_]*)?} $rest whole number unit]} {
            set value [expr {double($number)}]
            set unit [string tolower $unit]
            if {[string match meg* $unit]} {
                set value [expr {$value * 1e6}]
            } elseif {[string match mil* $unit]} {
                set value [expr {$value * 25.4e-6}]
            } elseif {[dict exists $suffixes [string index $unit 0]]} {
                set value [expr {$value * [dict get $suffixes [string index $unit 0]]}]
            }
            lappend result $value number
            set rest [string range $rest [string length $whole] end]
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(\s*\()?} $rest whole name call]} {
            lappend result [string tolower $name] [expr {$call ne "" ? "function" : "name"}]
            set rest [string range $rest [string length $name] end]
        } elseif {[regexp {^(\*\*|==|!=|<=|>=|&&|\|\||[-+*/^()?:<>!,{}])} $rest operator]} {
            lappend result $operator operator
            set rest [string range $rest [string length $operator] end]
        } else {
            fail "garbled expression '$shown': unexpected '[string index $rest 0]'" syntax
        }
    }
    return $result
}

# An expression without its SPICE quotes: {...} or '...'
proc asaro::models::unquote {text} {
    set text [string trim $text]
    if {[string index $text 0] eq "'" && [string index $text end] eq "'"} {
        return [string range $text 1 end-1]
    }
    return $text
}

# Scans device in section of the model library file and returns a dict:
#   file, section, device  as given
#   scale      the units of the instance's sizes: "" for um (SKY130), "u" for
#       metres (SG13G2). Given as auto or left out, it follows the subckt's
#       default width: metres when that is below 1e-3, else um.
#   instances  file:line of every instance line in the subckt
#   terms      one dict per statistical call that reaches an instance line:
#       parameter, class, via, call, source, sources (file:line of the call in
#       every .if branch where it was found), owner (where the call sits:
#       "instance P", "local NAME" or "global NAME"), expression (of the
#       instance parameter) and amplitude (at W = L = 1 um)
#   threshold, current_factor, geometry, bipolar  "modelled" or "not modelled"
#   constant_threshold (V um), constant_current_factor (fraction um)  the
#       amplitude times sqrt(W L) where that is one number, else ""
#   relative_bipolar  the bipolar terms' spread of one device as a fraction, or ""
#   locals, globals  the subckt's parameters and the section's global ones
#       that the terms need, as name and expression
proc asaro::models::scan {file section device {scale auto}} {
    variable probes
    if {$scale ni {"" u auto}} {
        fail "scale must be \"\" (sizes in um), u (sizes in metres) or auto, not '$scale'" scale
    }
    lassign [split_section [load $file $section] $device] globals header body
    if {$header eq ""} {
        fail "device $device is not in section '$section' of $file" $device
    }
    lassign [read_subckt $header $body] locals instances
    if {$scale eq "auto"} {
        set scale [default_scale $locals]
    }
    set context [dict create locals $locals globals $globals]
    set terms [find_terms $context $instances]

    # The dict keeps the global parameters that the terms can reach, no more
    set result [dict create file $file section $section device $device scale $scale \
        instances [lmap instance $instances {lindex $instance 0}] terms {} \
        locals [dict map {name definition} $locals {lindex $definition 0}] globals {}]
    foreach name [reach $context $terms] {
        dict set result globals $name [lindex [dict get $globals $name] 0]
    }

    # Amplitude and nominal value of every term at the two probe geometries
    set swings {}
    set index 0
    foreach term $terms {
        set values {}
        foreach probe $probes {
            try {
                lappend values [swing $result $term {*}$probe]
            } trap {ASARO MODELS} {message options} {
                error "$device: the [dict get $term parameter] term at [dict get $term source]: $message" \
                    {} [dict get $options -errorcode]
            }
        }
        lset terms $index [dict replace $term amplitude [lindex $values 0 0]]
        lappend swings $values
        incr index
    }
    dict set result terms $terms

    # A class without a term, or with terms of zero amplitude only, is not modelled
    foreach class {threshold current_factor geometry bipolar} {
        set modelled 0
        foreach term $terms values $swings {
            if {[dict get $term class] eq $class
                    && ([lindex $values 0 0] != 0 || [lindex $values 1 0] != 0)} {
                set modelled 1
            }
        }
        dict set result $class [expr {$modelled ? "modelled" : "not modelled"}]
    }
    dict set result constant_threshold [constant $result $terms $swings threshold]
    dict set result constant_current_factor [constant $result $terms $swings current_factor]
    dict set result relative_bipolar [relative $result $terms $swings bipolar]
    return $result
}

# The one-sigma change of a class's parameters relative to their nominal values,
# as a fraction, with several terms added as root sum of squares. A bipolar
# term has no W and L to scale with, so this is the spread of one device. ""
# when the class is not modelled or a nominal value is zero.
proc asaro::models::relative {scan terms swings class} {
    if {[dict get $scan $class] ne "modelled"} {
        return ""
    }
    set sum 0.0
    foreach term $terms values $swings {
        if {[dict get $term class] ne $class} {
            continue
        }
        lassign [lindex $values 0] amplitude nominal
        if {$nominal == 0} {
            return ""
        }
        set sum [expr {$sum + ($amplitude / abs($nominal)) ** 2}]
    }
    return [expr {sqrt($sum)}]
}

# The assignments of text, a line of entry, added to params as name and {expression source}
proc asaro::models::add_params {params entry text} {
    foreach assignment [assignments $text] {
        lassign $assignment name value offset
        dict set params $name [list $value [where_text $entry $offset]]
    }
    return $params
}

# The global .param values of a section's lines and the subckt of device in
# them, as {globals header body}: globals maps a lower-case name to {expression
# source}, header is the .subckt line and body the lines up to its .ends. The
# header is "" when the section does not define the device.
proc asaro::models::split_section {lines device} {
    set globals {}
    set header ""
    set body {}
    set state before
    set depth 0
    foreach entry $lines {
        set text [lindex $entry 0]
        set word [first_word $text]
        if {$word eq ".subckt"} {
            incr depth
            if {$depth == 1 && $state eq "before"
                    && [string equal -nocase [lindex [directive $text] 1] $device]} {
                set state inside
                set header $entry
                continue
            }
        } elseif {$word eq ".ends"} {
            if {$depth > 0} {
                incr depth -1
            }
            if {$depth == 0 && $state eq "inside"} {
                set state after
                continue
            }
        } elseif {$word eq ".param" && $depth == 0} {
            set globals [add_params $globals $entry $text]
        }
        if {$state eq "inside"} {
            lappend body $entry
        }
    }
    if {$state eq "inside"} {
        fail "subckt $device has no .ends" $device
    }
    return [list $globals $header $body]
}

# A subckt's parameters and element lines, as {locals instances}: locals maps a
# name to {expression source}, header defaults first and then the .param lines
# (mult=1, m=1, mm_ok=1, Nx=1 and the like); instances holds {file:line entry
# card} for every element line and every .model card, in every .if branch, card
# being "instance" or "model". SKY130's bipolar devices put their mismatch into
# the parameters of a .model card inside the subckt, not onto the instance line.
proc asaro::models::read_subckt {header body} {
    set locals {}
    regsub -nocase {\mparams:} [lindex $header 0] { } text
    set locals [add_params {} $header $text]
    set instances {}
    set nested 0
    foreach entry $body {
        set text [lindex $entry 0]
        set word [first_word $text]
        if {$word eq ".subckt"} {
            incr nested
        } elseif {$word eq ".ends"} {
            incr nested -1
        } elseif {$nested > 0} {
            continue
        } elseif {$word eq ".param"} {
            set locals [add_params $locals $entry $text]
        } elseif {$word eq ".model"} {
            lappend instances [list [where_text $entry 0] $entry model]
        } elseif {[string is alpha [string index $text 0]]} {
            lappend instances [list [where_text $entry 0] $entry instance]
        }
    }
    return [list $locals $instances]
}

# The terms of the instances: every statistical call that an instance parameter
# reaches, once for each parameter and call text however many branches hold it
proc asaro::models::find_terms {context instances} {
    variable classes
    set terms {}
    set keys {}
    foreach instance $instances {
        lassign $instance where entry card
        foreach assignment [assignments [lindex $entry 0]] {
            lassign $assignment parameter value offset
            set found [follow $context local [list $card $parameter] $value \
                [where_text $entry $offset] {} {}]
            foreach {via call source owner} $found {
                set index [lsearch -exact $keys [list $parameter $call]]
                if {$index >= 0} {
                    set term [lindex $terms $index]
                    dict lappend term sources $source
                    lset terms $index $term
                    continue
                }
                set class other
                if {[dict exists $classes $parameter]} {
                    set class [dict get $classes $parameter]
                }
                lappend keys [list $parameter $call]
                lappend terms [dict create parameter $parameter class $class via $via \
                    call $call source $source sources [list $source] \
                    owner $owner card $card expression $value amplitude ""]
            }
        }
    }
    return $terms
}

# The scale of a subckt's sizes from its default width: "u" (metres) when that
# is below 1e-3, as SG13G2's w=0.35u, else "" (um, as SKY130's w = 1)
proc asaro::models::default_scale {locals} {
    if {![dict exists $locals w]} {
        return ""
    }
    set environment [dict create geometry {} locals [dict map {name definition} $locals {
        lindex $definition 0
    }] globals {} owner {} call {} shift 0]
    if {[catch {evaluate $environment local {local w} [lindex [dict get $locals w] 0] {}} width]} {
        return ""
    }
    return [expr {abs($width) < 1e-3 ? "u" : ""}]
}

# The calls that expression reaches, directly or through the parameters it
# names, as a flat list of via, call text, source and owner. scope says where
# names resolve: "local" (subckt, then global) or "global".
proc asaro::models::follow {context scope owner expression source via visited} {
    set found {}
    foreach span [calls $expression] {
        lassign $span start end
        lappend found $via [string range $expression $start $end] $source $owner
    }
    foreach name [names $expression] {
        if {$name in $visited} {
            continue
        }
        set definition [lookup $context $scope $name]
        if {$definition eq ""} {
            continue
        }
        lassign $definition where value place
        lappend found {*}[follow $context $where [list $where $name] $value $place \
            [concat $via [list $name]] [concat $visited [list $name]]]
    }
    return $found
}

# Where a name is defined, seen from scope: {scope expression source}, or ""
proc asaro::models::lookup {context scope name} {
    if {$scope eq "local" && [dict exists $context locals $name]} {
        return [concat local [dict get $context locals $name]]
    }
    if {[dict exists $context globals $name]} {
        return [concat global [dict get $context globals $name]]
    }
    return ""
}

# Global parameter names reachable from the terms and the subckt's parameters
proc asaro::models::reach {context terms} {
    set pending {}
    foreach term $terms {
        lappend pending local [dict get $term expression]
    }
    dict for {name definition} [dict get $context locals] {
        lappend pending local [lindex $definition 0]
    }
    set needed {}
    while {[llength $pending] > 0} {
        set pending [lassign $pending scope expression]
        foreach name [names $expression] {
            if {$scope eq "local" && [dict exists $context locals $name]} {
                continue
            }
            if {$name in $needed || ![dict exists $context globals $name]} {
                continue
            }
            lappend needed $name
            lappend pending global [lindex [dict get $context globals $name] 0]
        }
    }
    return [lsort $needed]
}

# The per-device constant of a class: amplitude times sqrt(W L) in um, the
# current factor as a fraction of its nominal value. Several terms of the class
# add as root sum of squares. "" when the class is not modelled or the product
# differs between the two probe geometries by more than 1e-9 relative.
proc asaro::models::constant {scan terms swings class} {
    variable probes
    if {[dict get $scan $class] ne "modelled"} {
        return ""
    }
    set products {}
    foreach probe $probes position {0 1} {
        lassign $probe w l
        set sum 0.0
        foreach term $terms values $swings {
            if {[dict get $term class] ne $class} {
                continue
            }
            lassign [lindex $values $position] amplitude nominal
            if {$class eq "current_factor"} {
                if {$nominal == 0} {
                    return ""
                }
                set amplitude [expr {$amplitude / abs($nominal)}]
            }
            set sum [expr {$sum + $amplitude ** 2}]
        }
        lappend products [expr {sqrt($sum) * sqrt($w * $l)}]
    }
    lassign $products first second
    if {abs($first - $second) > 1e-9 * max(abs($first), abs($second))} {
        return ""
    }
    return $first
}

# One-sigma amplitude of term, a dict from the terms of scan, at an instance of
# w by l um (given in um on every kit; the scan's scale turns them into the
# instance's units). It is the change of the fed instance parameter, in that
# parameter's own units, when the term's gaussian variable moves by one sigma:
# an agauss(nom, absvar, sigma) call moves from nom to nom + absvar/sigma, a
# gauss(nom, relvar, sigma) call to nom*(1 + relvar/sigma), and every other
# statistical call stays at its nominal value. The result is a non-negative
# number rounded to 12 significant digits.
proc asaro::models::amplitude {scan term w l} {
    return [lindex [swing $scan $term $w $l] 0]
}

# Amplitude and nominal value of the fed parameter, as a pair
proc asaro::models::swing {scan term w l} {
    foreach {what value} [list W $w L $l] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "instance $what must be a positive number of um, not '$value'" geometry
        }
    }
    set factor [expr {[dict get $scan scale] eq "u" ? 1e-6 : 1.0}]
    set environment [dict create \
        geometry [dict create w [expr {$w * $factor}] l [expr {$l * $factor}]] \
        locals [dict get $scan locals] globals [dict get $scan globals] \
        owner [dict get $term owner] call [dict get $term call] shift 0]
    set expression [dict get $term expression]
    set card instance
    if {[dict exists $term card]} {
        set card [dict get $term card]
    }
    set owner [list $card [dict get $term parameter]]
    set nominal [evaluate $environment local $owner $expression {}]
    dict set environment shift 1
    set shifted [evaluate $environment local $owner $expression {}]
    # Twelve digits: below them the difference of two doubles near the nominal is noise
    set amplitude [format %.12g [expr {abs($shifted - $nominal)}]]
    return [list [expr {double($amplitude)}] $nominal]
}

# Value of a SPICE expression. Names resolve in scope: the instance geometry,
# the subckt's parameters and the section's global ones from "local", the
# global ones alone from "global". The statistical calls become numbers first;
# the one the environment names (by its text, in the expression of its owner)
# takes its shifted value when shift is 1. stack holds the parameters being evaluated, to catch a loop.
proc asaro::models::evaluate {environment scope owner expression stack} {
    variable functions
    set text [unquote $expression]

    # Statistical calls, last first so that earlier indices stay valid
    foreach span [lreverse [calls $text]] {
        lassign $span start end
        set call [string range $text $start $end]
        set open [string first ( $call]
        set arguments [split_arguments [string range $call [expr {$open + 1}] end-1]]
        if {[llength $arguments] != 3} {
            fail "statistical call '$call' needs three arguments (nominal, variation, sigma)" syntax
        }
        set nominal [evaluate $environment $scope $owner [lindex $arguments 0] $stack]
        set value $nominal
        if {[dict get $environment shift] && $owner eq [dict get $environment owner]
                && $call eq [dict get $environment call]} {
            set variation [evaluate $environment $scope $owner [lindex $arguments 1] $stack]
            set sigma [evaluate $environment $scope $owner [lindex $arguments 2] $stack]
            if {$sigma == 0} {
                fail "statistical call '$call' has a sigma of zero" syntax
            }
            if {[string match -nocase a* $call]} {
                set value [expr {$nominal + $variation / $sigma}]
            } else {
                set value [expr {$nominal * (1 + $variation / $sigma)}]
            }
        }
        set text [string replace $text $start $end "($value)"]
    }

    # Every token becomes a number, an operator or a known function
    set translated {}
    set depth 0
    foreach {token kind} [tokens $text $expression] {
        switch -- $kind {
            number {
                lappend translated $token
            }
            name {
                lappend translated [resolve $environment $scope $token $stack]
            }
            function {
                if {![dict exists $functions $token]} {
                    fail "unknown function '$token' in '$expression'" syntax
                }
                lappend translated [dict get $functions $token]
            }
            operator {
                switch -- $token {
                    ( - \{ { incr depth; set token ( }
                    ) - \} { incr depth -1; set token ) }
                    ^ { set token ** }
                }
                if {$depth < 0} {
                    fail "garbled expression '$expression': unbalanced parentheses" syntax
                }
                lappend translated $token
            }
        }
    }
    if {$depth != 0} {
        fail "garbled expression '$expression': unbalanced parentheses" syntax
    }
    if {[catch {expr [join $translated " "]} value]} {
        fail "cannot evaluate '$expression': $value" syntax
    }
    return [expr {double($value)}]
}

# Value of a name seen from scope
proc asaro::models::resolve {environment scope name stack} {
    if {$scope eq "local" && [dict exists $environment geometry $name]} {
        return [dict get $environment geometry $name]
    }
    if {$scope eq "local" && [dict exists $environment locals $name]} {
        set where local
    } elseif {[dict exists $environment globals $name]} {
        set where global
    } else {
        fail "cannot resolve the name '$name'" $name
    }
    set owner [list $where $name]
    if {$owner in $stack} {
        fail "parameter '$name' depends on itself" $name
    }
    set value [evaluate $environment $where $owner \
        [dict get $environment ${where}s $name] [concat $stack [list $owner]]]
    return $value
}

# The arguments of a call, split at its top-level commas
proc asaro::models::split_arguments {text} {
    set result {}
    set depth 0
    set current ""
    foreach character [split $text ""] {
        if {$character eq "," && $depth == 0} {
            lappend result $current
            set current ""
            continue
        }
        if {$character in {( \{}} {
            incr depth
        } elseif {$character in {) \}}} {
            incr depth -1
        }
        append current $character
    }
    lappend result $current
    return $result
}
