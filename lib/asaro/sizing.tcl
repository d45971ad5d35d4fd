# Sizing of the threshold comparator from the fitted coefficients and the gm/ID tables.
#
# We walk a grid of pair, mirror and bias-unit sizes built from the finger widths
# and lengths of the tables, predict every modelled specification row at every
# corner of the kit's limits file, and keep the smallest footprint whose margins
# hold. Currents are fixed by the unit count, so the grid only moves W, L and fingers.

namespace eval asaro::sizing {
    variable settings {
        margin_binding 0.10
        margin_wanted 0.20
        unit_current 100e-9
        overdrive 0.020
        load 50e-15
        pair_lengths {0.15 0.18 0.25 0.35}
        pair_widths {4 6 8 10.5 12 16}
        pair_fingers {16 24 32 48 64}
        pair_rows {2 4 6 8}
        mirror_lengths {0.5 1 1.5 2 3 4 6 8}
        mirror_widths {1 2 3 5 7.5 10}
        mirror_fingers {2 4 8 16}
        unit_sizes {{4 4} {4 6} {6 4} {8 4} {8 6}}
        inverters {{MN4 {0.5 1} MP4 {1 1}}}
        leakage_share 0.20
        saturation_thermals 3
        leakage_sigmas 4
        units {MT 4 MP3 2 ML 1}
        check_pairs 400
        check_temperature 25
        slowdown 1.11368
    }

    # SKY130's slowdown is the extracted worst delay of the feasibility sizes in
    # sign-off (4.06 us at ss, -40 C and 0.9 V, make test) over this model's worst
    # schematic delay for the same sizes (3.65 us at sf, -40 C). For those sizes the
    # model lies 7 to 25 percent above our own schematic bench runs at the cold
    # corners and 0.9 V, so scaling it by the plan's 4.06/3.15 wiring slowdown as
    # well would count twice.
    #
    # SG13G2 takes its own grid: fingers of at most 10 um, which its models cover,
    # and the lengths of its tables. Its inverters are tried in this order, the
    # first whose MN4 leaks little enough at the hot fast corner against ML. Its
    # slowdown is the extracted worst delay of the tool's own sizes, with MN4 at
    # 0.3/2 um, in sign-off (2.864 us at fs, 125 C and 0.6 V) over this model's worst
    # schematic delay for the same sizes (2.112 us at fs, 125 C); the SKY130 figure
    # left it 18 percent low.
    variable kit_settings {
        sg13g2 {
            pair_lengths {0.13 0.18 0.25 0.35 0.5 0.75 1}
            pair_widths {2 3 5 7.5 10}
            pair_fingers {4 8 16 24 32}
            mirror_lengths {1 2 3 4 6 8 10}
            mirror_widths {1 2 3 5}
            mirror_fingers {2 4 8}
            unit_sizes {{1 4} {2 4} {2 6} {3 4} {2 8}}
            inverters {{MN4 {0.3 0.5} MP4 {0.6 0.5}} {MN4 {0.3 1} MP4 {0.6 0.5}}
                       {MN4 {0.3 2} MP4 {0.6 0.5}} {MN4 {0.3 4} MP4 {0.6 0.5}}}
            slowdown 1.35608
        }
    }

    # Kit of the run, whose settings override the common ones
    variable current_kit sky130

    # Rows on which the 20 percent margin is sought, in this order, once every
    # binding row holds 10 percent
    variable wanted_rows {delay common_mode_low common_mode_high area}
}

package require csv

proc asaro::sizing::fail {message} {
    error "size: $message" {} [list ASARO SIZING]
}

# The kit of a context, whose settings every later call takes
proc asaro::sizing::use {context} {
    variable current_kit [dict get $context kit]
}

proc asaro::sizing::setting {name} {
    variable settings
    variable kit_settings
    variable current_kit
    if {[dict exists $kit_settings $current_kit $name]} {
        return [dict get $kit_settings $current_kit $name]
    }
    return [dict get $settings $name]
}

# Coefficient table of the fit: the kit's law of A_VT (mV um) and A_beta (%um)
# of the kit's nmos and pmos, by temperature, each a law for asaro::fit::law_sigma.
# A coefficient read as "not modelled" is "" and adds no term. A term that the fit
# could not resolve is taken at its upper 95 percent bound.
proc asaro::sizing::coefficients {path kit} {
    set entry [asaro::kit::get $kit]
    if {[catch {asaro::report::read_csv $path} table]} {
        fail "coefficient table: $table"
    }
    set rows [lindex $table 1]
    foreach column {kit device coefficient temperature_c value law law_a law_a_upper law_b_w law_b_w_upper
                    law_b_l law_b_l_upper} {
        if {![dict exists [lindex $rows 0] $column]} {
            fail "coefficient table $path has no column $column"
        }
    }

    # Rows count from 3, after the made-by line and the header
    set result {}
    set number 2
    foreach row $rows {
        incr number
        if {[dict get $row kit] ne $kit} {
            fail "coefficient table $path holds kit '[dict get $row kit]', not $kit"
        }
        set polarity ""
        foreach candidate {nmos pmos} {
            if {[dict get $row device] eq [dict get $entry $candidate name]} {
                set polarity $candidate
            }
        }
        if {$polarity eq ""} {
            continue
        }
        set coefficient [dict get $row coefficient]
        if {$coefficient ni {A_VT A_beta}} {
            fail "line $number of coefficient table $path names coefficient '$coefficient'"
        }
        set temperature [dict get $row temperature_c]
        set value [dict get $row value]
        if {![string is double -strict $temperature]} {
            fail "line $number of coefficient table $path has temperature '$temperature'"
        }
        if {$value ne "not modelled" && (![string is double -strict $value] || $value < 0)} {
            fail "line $number of coefficient table $path has value '$value'"
        }
        set law ""
        if {$value ne "not modelled"} {
            set law [law $kit $polarity $coefficient $row "line $number of coefficient table $path" \
                [file dirname $path]]
        }
        dict set result $polarity $coefficient $temperature $law
    }
    foreach polarity {nmos pmos} {
        if {![dict exists $result $polarity A_VT]} {
            fail "coefficient table $path has no A_VT of [dict get $entry $polarity name]"
        }
        if {![dict exists $result $polarity A_beta]} {
            fail "coefficient table $path has no A_beta row of [dict get $entry $polarity name]"
        }
    }
    return $result
}

# The kit's law of one table row. Its area term must be there; an edge term
# may read "not modelled", and in the propagated law it reads "propagated" and
# comes from the sensitivity table beside the coefficient table.
proc asaro::sizing::law {kit polarity coefficient row where folder} {
    set form [dict get $row law]
    if {$form ni {area factor additive propagated}} {
        fail "$where has law '$form'"
    }
    set law [dict create form $form edges {} coefficients {}]
    foreach {name column} {area law_a width law_b_w length law_b_l} {
        set value [dict get $row $column]
        set upper [dict get $row ${column}_upper]
        if {$name ne "area" && $value eq ($form eq "propagated" ? "propagated" : "not modelled")} {
            continue
        }
        if {$value eq "not resolved"} {
            set value $upper
        }
        if {![string is double -strict $value] || $value < 0} {
            fail "$where has $column '[dict get $row $column]' with upper bound '$upper'"
        }
        dict set law coefficients $name $value
        if {$name ne "area"} {
            dict lappend law edges $name
        }
    }
    set class [expr {$coefficient eq "A_VT" ? "threshold" : "current_factor"}]
    if {$form eq "factor"} {
        dict set law factor [list asaro::fit::factor [model_scan $kit $polarity] $class]
    }
    if {$form eq "propagated"} {
        dict set law sensitivities [list asaro::sensitivity::shifts $kit [sensitivity_table $kit $folder] \
            $polarity $class [dict get $row temperature_c]]
    }
    return $law
}

# The committed sensitivity table of a kit, once per run
proc asaro::sizing::sensitivity_table {kit folder} {
    variable sensitivities
    if {![info exists sensitivities($kit,$folder)]} {
        if {[catch {asaro::sensitivity::read $kit $folder} table]} {
            fail $table
        }
        set sensitivities($kit,$folder) $table
    }
    return $sensitivities($kit,$folder)
}

# The model scan of a device, once per run
proc asaro::sizing::model_scan {kit polarity} {
    variable scans
    if {![info exists scans($kit,$polarity)]} {
        set scans($kit,$polarity) [asaro::fit::scan $kit $polarity]
    }
    return $scans($kit,$polarity)
}

# The law fitted nearest to a corner's temperature, or "" where not modelled
proc asaro::sizing::coefficient {coefficients polarity name temperature} {
    set best ""
    set distance ""
    dict for {fitted value} [dict get $coefficients $polarity $name] {
        set gap [expr {abs($fitted - $temperature)}]
        if {$distance eq "" || $gap < $distance} {
            set distance $gap
            set best $value
        }
    }
    return $best
}

# Pair-difference sigmas {dVT in mV, dbeta/beta in percent} of a device option
# {w l nf} by the kit's law at a temperature. Each finger is an instance of its
# own, as the extracted layout gives it; dbeta/beta is "" where not modelled.
proc asaro::sizing::device_sigmas {coefficients polarity option temperature} {
    lassign $option w l nf
    set sigmas {}
    foreach name {A_VT A_beta} {
        set law [coefficient $coefficients $polarity $name $temperature]
        lappend sigmas [expr {$law eq "" ? "" : [asaro::fit::law_sigma $law [expr {$w * $nf}] $l $nf]}]
    }
    return $sigmas
}

# Input-referred offset sigma in mV from the pair's and the mirror's device
# sigmas {dVT dbeta/beta} and the two gm/ID values at the branch current
proc asaro::sizing::offset_sigma {pair mirror pair_gm_id mirror_gm_id} {
    lassign $pair vt_p beta_p
    lassign $mirror vt_n beta_n
    set ratio [expr {double($mirror_gm_id) / $pair_gm_id}]
    set variance [expr {$vt_p**2 + $ratio**2 * $vt_n**2}]
    set beta 0.0
    foreach sigma [list $beta_p $beta_n] {
        if {$sigma ne ""} {
            set beta [expr {$beta + $sigma**2}]
        }
    }
    # percent of current over gm/ID gives volts; times 1000 for mV
    set variance [expr {$variance + $beta * (10.0 / double($pair_gm_id))**2}]
    return [expr {sqrt($variance)}]
}

# The instances of a netlist

# A SPICE number with its scale suffix, or "" where the text is none
proc asaro::sizing::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$} $text -> value suffix]} {
        return ""
    }
    set scales {"" 1.0 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    return [expr {$value * [dict get $scales [string tolower $suffix]]}]
}

# The element lines of a SPICE netlist as {number line}, each with its
# continuation lines joined to it
proc asaro::sizing::spice_lines {path} {
    if {![file readable $path]} {
        fail "cannot read the netlist $path"
    }
    set lines {}
    set number 0
    foreach line [split [asaro::ngspice::read_text $path "cannot read the netlist $path"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail "line $number of $path continues no line"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return [lsearch -all -inline -not -index 1 -glob $lines .*]
}

# One instance of a kit's MOS device: {polarity name drain gate source w l
# fingers}, sizes in um; "" where the line is no instance of the kit's MOS
# devices
proc asaro::sizing::spice_instance {kit line where} {
    set devices {}
    foreach polarity {nmos pmos} {
        set device [asaro::kit::device $kit $polarity]
        dict set devices [string tolower [dict get $device name]] [list $polarity $device]
    }
    set tokens [regexp -all -inline {(?:[^\s'"]+|'[^']*'|"[^"]*")+} [string tolower $line]]
    set positional [lsearch -all -inline -not $tokens *=*]
    set model [lindex [lmap token $positional {expr {[dict exists $devices $token] ? $token : [continue]}}] 0]
    if {$model eq ""} {
        return ""
    }
    lassign [dict get $devices $model] polarity device
    set name [dict get $device name]
    if {[string index [lindex $tokens 0] 0] ne "x" || [llength $positional] != 6
            || [lindex $positional 5] ne $model || [regexp -all {'} $line] % 2 || [regexp -all {"} $line] % 2} {
        fail "$where is an instance of $name that cannot be read: $line"
    }
    set parameters {}
    foreach token [lsearch -all -inline $tokens *=*] {
        if {![regexp {^(\w+)=(.+)$} $token -> key value]} {
            fail "$where has the parameter '$token', which cannot be read: $line"
        }
        dict set parameters $key $value
    }

    # Sizes in um; one in the wrong unit lands far below the kit's least
    set scale [expr {[dict get [asaro::kit::get $kit] scale] eq "u" ? 1e6 : 1.0}]
    set sizes {}
    foreach key {w l} least [list [dict get $device wmin] [dict get $device lmin]] {
        if {![dict exists $parameters $key]} {
            fail "$where gives no $key: $line"
        }
        set value [spice_number [dict get $parameters $key]]
        if {$value eq ""} {
            fail "$where has $key '[dict get $parameters $key]', which is no number: $line"
        }
        set value [expr {$value * $scale}]
        if {$value < $least * (1 - 1e-9)} {
            fail "$where has $key '[dict get $parameters $key]', [format %g $value] um, below the least\
                $least um of $name: $line"
        }
        lappend sizes $value
    }

    set fingers 1
    foreach key {nf ng} {
        if {[dict exists $parameters $key]} {
            set fingers [spice_number [dict get $parameters $key]]
            if {$fingers eq "" || $fingers < 1 || $fingers != round($fingers)} {
                fail "$where has $key '[dict get $parameters $key]', which is no count of fingers: $line"
            }
            set fingers [expr {int(round($fingers))}]
        }
    }

    # The copies of a multiplied instance share its draws, so they are no
    # instances of their own, and the law has no term for them
    foreach key {m mult} {
        if {[dict exists $parameters $key] && [spice_number [dict get $parameters $key]] != 1} {
            fail "$where has $key=[dict get $parameters $key], and a multiplied instance cannot be read: $line"
        }
    }
    return [list $polarity {*}[lrange $positional 0 3] {*}$sizes $fingers]
}

# The instances {w l fingers} in um of each side of the pair and the mirror in
# a netlist of the comparator, schematic or extracted, as a dict by side. A
# side is found by its gate and the two nets of its channel, in either order,
# because extraction does not keep drain and source apart. Every line of the
# kit's MOS devices must be read, and every side must be there.
proc asaro::sizing::netlist_sides {kit path} {
    set sides {
        MP1 {pmos inp {na tail}}
        MP2 {pmos inn {n1 tail}}
        MN1 {nmos na {na vss}}
        MN2 {nmos na {n1 vss}}
    }
    set result [dict map {side wanted} $sides {list}]

    foreach entry [spice_lines $path] {
        lassign $entry number line
        set instance [spice_instance $kit $line "line $number of $path"]
        if {$instance eq ""} {
            continue
        }
        lassign $instance polarity name drain gate source w l fingers
        dict for {side wanted} $sides {
            lassign $wanted kind control channel
            if {$kind eq $polarity && $gate eq $control && [lsort [list $drain $source]] eq [lsort $channel]} {
                dict lappend result $side [list $w $l $fingers]
            }
        }
    }

    dict for {side wanted} $sides {
        if {[llength [dict get $result $side]] == 0} {
            lassign $wanted polarity control channel
            fail "$path holds no [dict get [asaro::kit::device $kit $polarity] name] with its gate on $control\
                and its channel between [join $channel { and }] ($side)"
        }
    }
    return $result
}

# The sides as the layout generator draws a candidate, every finger an
# instance of its own, and as the schematic draws it, one instance of the
# whole width in its fingers
proc asaro::sizing::drawn_sides {candidate view} {
    set result {}
    foreach {key names} {pair {MP1 MP2} mirror {MN1 MN2}} {
        lassign [dict get $candidate $key] w l nf
        if {$view eq "extracted"} {
            set instances [lrepeat $nf [list $w $l 1]]
        } else {
            set instances [list [list [expr {$w * $nf}] $l $nf]]
        }
        foreach name $names {
            dict set result $name $instances
        }
    }
    return $result
}

# Sides in a form that compares, each instance rounded to 1 nm and sorted
proc asaro::sizing::same_sides {one other} {
    set forms {}
    foreach sides [list $one $other] {
        lappend forms [dict map {side instances} $sides {
            lsort [lmap instance $instances {
                lassign $instance w l fingers
                list [number $w] [number $l] $fingers
            }]
        }]
    }
    foreach side {MP1 MP2 MN1 MN2} {
        if {[dict get [lindex $forms 0] $side] ne [dict get [lindex $forms 1] $side]} {
            return 0
        }
    }
    return 1
}

# Pair-difference sigma of the law for a device of several instances in
# parallel. Each instance carries its share of the current, taken as its W/L,
# so the variances add weighted by the square of that share. Equal instances
# give law_sigma's figure for the device drawn that way.
proc asaro::sizing::instances_sigma {law instances} {
    set total 0.0
    foreach instance $instances {
        lassign $instance w l
        set total [expr {$total + double($w) / $l}]
    }
    set variance 0.0
    foreach instance $instances {
        lassign $instance w l fingers
        set share [expr {$w / double($l) / $total}]
        set variance [expr {$variance + $share**2 * [asaro::fit::law_sigma $law $w $l 1 $fingers]**2}]
    }
    return [expr {sqrt($variance)}]
}

# Pair-difference sigmas {dVT in mV, dbeta/beta in percent} of two sides of
# unequal instances: each side's own pair sigma is what two copies of it
# give, so the pair's variance is the mean of the two. dbeta/beta is "" where
# not modelled.
proc asaro::sizing::sides_sigmas {coefficients polarity one other temperature} {
    set sigmas {}
    foreach name {A_VT A_beta} {
        set law [coefficient $coefficients $polarity $name $temperature]
        if {$law eq ""} {
            lappend sigmas ""
            continue
        }
        lappend sigmas [expr {sqrt(([instances_sigma $law $one]**2 + [instances_sigma $law $other]**2) / 2.0)}]
    }
    return $sigmas
}

# Offset sigma in mV of the sides of a netlist at one Monte Carlo corner, with
# the gm/ID values that predict gives for the sizes
proc asaro::sizing::sides_offset {context predicted sides corner} {
    set temperature [dict get [asaro::limits::corner [dict get $context limits] $corner] temp]
    set coefficients [dict get $context coefficients]
    set pair [sides_sigmas $coefficients pmos [dict get $sides MP1] [dict get $sides MP2] $temperature]
    set mirror [sides_sigmas $coefficients nmos [dict get $sides MN1] [dict get $sides MN2] $temperature]
    return [offset_sigma $pair $mirror [dict get $predicted pair $corner gm_id] [dict get $predicted mirror $corner gm_id]]
}

proc asaro::sizing::thermal {temperature} {
    return [expr {8.617333e-5 * ($temperature + 273.15)}]
}

# Source-drain voltage at which a device keeps 90 percent of its saturated
# current: ln(10) UT in weak inversion, 0.68 of 2/(gm/ID) in strong inversion
proc asaro::sizing::saturation {gm_id temperature} {
    return [expr {max(log(10.0) * [thermal $temperature], 0.68 * 2.0 / $gm_id)}]
}

# The mirror diode's VGS is also the drain voltage of MN1 and, at the trip point,
# of MN2. Below a few UT their current still depends on it, while MN3's drain sits
# at the inverter's threshold, so the trip point moves. At ff and 125 C on SG13G2
# the tool's first mirror, 6/3 um at 0.9 UT of VGS by the table, tripped at -6.1 mV
# against the 5 mV row in sign-off, and the plan's 4/10 um at 3.0 UT at +0.5 mV on
# the schematic.
proc asaro::sizing::mirror_saturated {vgs temperature} {
    return [expr {$vgs >= [setting saturation_thermals] * [thermal $temperature]}]
}

# Time for a node that ramps through an exponential device to move a charge:
# current I0 exp(t/tau) growing (sense 1) or I0 (1 - exp(-t/tau)) building up
# (sense -1), less the steady I0 for the growing case
proc asaro::sizing::ramp_time {current tau charge sense} {
    if {$charge <= 0} {
        return 0.0
    }
    set low 0.0
    set high [expr {$charge / $current + 50.0 * $tau}]
    for {set i 0} {$i < 80} {incr i} {
        set t [expr {($low + $high) / 2.0}]
        if {$sense > 0} {
            set moved [expr {$current * ($tau * (exp(min($t / $tau, 600.0)) - 1.0) - $t)}]
        } else {
            set moved [expr {$current * ($t - $tau * (1.0 - exp(-$t / $tau)))}]
        }
        if {$moved > $charge} {
            set high $t
        } else {
            set low $t
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Operating points, cached for one sizing run
proc asaro::sizing::operating {context polarity corner w l current} {
    variable cache
    set key [list $polarity $corner $w $l $current]
    if {![info exists cache($key)]} {
        set cache($key) [asaro::gmid::point [dict get $context table] $polarity $corner $w $l $current]
    }
    return $cache($key)
}

# Junction share of one finger's drain: fingers share their drain diffusion in
# pairs, as the schematic's area formula int((nf+1)/2) W/nf says
proc asaro::sizing::drain {point width nf} {
    set share [expr {int(($nf + 1) / 2) / double($nf)}]
    return [expr {$width * ([dict get $point cdd_w] - (1.0 - $share) * [dict get $point cj_w])}]
}

# Per-corner figures of one pair option {w l nf}
proc asaro::sizing::pair_figures {context option corner} {
    lassign $option w l nf
    set branch [expr {2 * [setting unit_current]}]
    set balanced [operating $context pmos $corner $w $l [expr {$branch / $nf}]]
    set steered [operating $context pmos $corner $w $l [expr {2 * $branch / $nf}]]
    return [dict create vsg [dict get $balanced vgs] gm_id [dict get $balanced gm_id] \
        vsg_steered [dict get $steered vgs] drain [drain $balanced [expr {$w * $nf}] $nf]]
}

# Per-corner figures of one mirror option {w l nf}; MN3 has the same sizes, and
# its gate charge is kept against VGS for the swing of n1
proc asaro::sizing::mirror_figures {context option corner} {
    lassign $option w l nf
    set branch [expr {2 * [setting unit_current]}]
    set point [operating $context nmos $corner $w $l [expr {$branch / $nf}]]
    set width [expr {$w * $nf}]
    lassign [asaro::gmid::gate_charge [dict get $context table] nmos $corner $w $l] voltages charges
    return [dict create vgs [dict get $point vgs] gm_id [dict get $point gm_id] gds_id [dict get $point gds_id] \
        drain [drain $point $width $nf] gate [expr {$width * [dict get $point cgg_w]}] \
        voltages $voltages charges [lmap charge $charges {expr {$charge * $nf}}]]
}

proc asaro::sizing::unit_figures {context option corner} {
    lassign $option w l
    set point [operating $context pmos $corner $w $l [setting unit_current]]
    return [dict create gm_id [dict get $point gm_id] drain [expr {$w * [dict get $point cdd_w]}]]
}

# The output inverter {MN4 {w l} MP4 {w l}} at the pull-up current of ML
proc asaro::sizing::inverter_figures {context inverter corner} {
    set current [expr {[dict get [setting units] ML] * [setting unit_current]}]
    lassign [dict get $inverter MN4] wn ln
    lassign [dict get $inverter MP4] wp lp
    set down [operating $context nmos $corner $wn $ln $current]
    set up [operating $context pmos $corner $wp $lp $current]
    return [dict create threshold [dict get $down vgs] gm_id [dict get $down gm_id] \
        gate [expr {$wn * [dict get $down cgg_w] + $wp * [dict get $up cgg_w]}] \
        drain [expr {$wn * [dict get $down cdd_w] + $wp * [dict get $up cdd_w]}]]
}

# Common-mode range ends at one corner and supply. The common-mode bench accepts
# the comparator while the trip point holds and the supply current stays within
# 10 percent, so the top is where the tail unit keeps 90 percent of its current.
# A pair in weak inversion still steers in triode, because both sides share the
# same triode factor, and its VSG rises by (1/(gm/ID)) ln(1/(1 - exp(-VSD/UT))) as
# the tail node follows. The bottom takes VSD = UT/4, which puts the hand sizes
# of the feasibility run within 0.05 V of sign-off's figures at every corner.
proc asaro::sizing::range_low {pair mirror temperature} {
    set thermal [thermal $temperature]
    set drop [expr {0.25 * $thermal}]
    set rise [expr {log(1.0 / (1.0 - exp(-0.25))) / [dict get $pair gm_id]}]
    return [expr {[dict get $mirror vgs] + $drop - [dict get $pair vsg] - $rise}]
}

proc asaro::sizing::range_high {pair unit supply temperature} {
    return [expr {$supply - [saturation [dict get $unit gm_id] $temperature] - [dict get $pair vsg]}]
}

# Gate charge of MN3 at a voltage of n1, from the mirror's table
proc asaro::sizing::gate_charge {mirror voltage} {
    set voltages [dict get $mirror voltages]
    set voltage [expr {min(max($voltage, [lindex $voltages 0]), [lindex $voltages end])}]
    lassign [asaro::gmid::bisect $voltages $voltage] index fraction
    return [asaro::gmid::along [dict get $mirror charges] $index $fraction]
}

# Net current into n1 at voltage: the pair's drain current through MP2, whose
# source-drain voltage to the tail may be only a few thermal voltages, less the
# current of MN2, which leaves saturation near ground and rises with its drain
proc asaro::sizing::n1_current {voltage tail source sink mirror thermal} {
    set up [expr {$source * (1.0 - exp(-($tail - $voltage) / $thermal))}]
    set down [expr {$sink * (1.0 - exp(-max($voltage, 0.0) / $thermal))
        * (1.0 + [dict get $mirror gds_id] * ($voltage - [dict get $mirror vgs]))}]
    return [expr {$up - $down}]
}

# Time for n1 to slew from one voltage to another on the net current, in steps,
# with the fixed capacitance and MN3's gate charge; "" where the current fails
proc asaro::sizing::slew {from to tail source sink mirror fixed thermal} {
    set steps 8
    set time 0.0
    set sense [expr {$to > $from ? 1.0 : -1.0}]
    for {set i 0} {$i < $steps} {incr i} {
        set v0 [expr {$from + ($to - $from) * $i / double($steps)}]
        set v1 [expr {$from + ($to - $from) * ($i + 1) / double($steps)}]
        set current [expr {$sense * [n1_current [expr {($v0 + $v1) / 2.0}] $tail $source $sink $mirror $thermal]}]
        if {$current <= 0} {
            return ""
        }
        set charge [expr {abs($fixed * ($v1 - $v0) + [gate_charge $mirror $v1] - [gate_charge $mirror $v0])}]
        set time [expr {$time + $charge / $current}]
    }
    return $time
}

# Delay in seconds of both output edges at one corner and common mode, on the
# schematic. The pair steers I_tail tanh(Vod gm/ID / 2) between the branches,
# and n1 slews from its resting level to the VGS at which MN3 carries the MP3
# current. n2 then moves on the growing (or fading) current of MN3 while n1 keeps
# ramping, and out follows through the ML-limited pull-up or through MN4. An edge
# that n1 cannot reach counts as 1 s.
proc asaro::sizing::delay {pair mirror unit inverter supply temperature common_mode} {
    set units [setting units]
    set unit_current [setting unit_current]
    set thermal [thermal $temperature]
    set tail_current [expr {[dict get $units MT] * $unit_current}]
    set stage [expr {[dict get $units MP3] * $unit_current}]
    set pullup [expr {[dict get $units ML] * $unit_current}]
    set steering [expr {tanh([setting overdrive] * [dict get $pair gm_id] / 2.0)}]
    set more [expr {$tail_current * (1.0 + $steering) / 2.0}]
    set less [expr {$tail_current * (1.0 - $steering) / 2.0}]

    set fixed [expr {[dict get $pair drain] + [dict get $mirror drain]}]
    set n2 [expr {[dict get $mirror drain] + [dict get $units MP3] * [dict get $unit drain] + [dict get $inverter gate]}]
    set out [expr {[setting load] + [dict get $inverter drain]}]
    set trip [dict get $mirror vgs]
    set threshold [dict get $inverter threshold]

    # The tail node rises with the drains when the pair runs short of headroom
    set tail [expr {max($common_mode + [dict get $pair vsg], $trip + 4.0 * $thermal)}]
    set resting [expr {min(max($common_mode + [dict get $pair vsg_steered], $trip + 4.0 * $thermal) - $thermal, $supply)}]
    set node [expr {$fixed + [dict get $mirror gate]}]

    # out rising: n1 from ground, n2 falls from the supply
    set rise [slew 0.0 $trip $tail $more $less $mirror $fixed $thermal]
    if {$rise eq ""} {
        set rise 1.0
    } else {
        set tau [expr {$node / ([n1_current $trip $tail $more $less $mirror $thermal] * [dict get $mirror gm_id])}]
        set rise [expr {$rise + [ramp_time $stage $tau [expr {$n2 * ($supply - $threshold)}] 1]}]
        set rise [expr {$rise + $out * $supply / 2.0 / $pullup}]
    }

    # out falling: n1 from just below the tail node, n2 rises from ground
    set fall [slew $resting $trip $tail $less $more $mirror $fixed $thermal]
    if {$fall eq ""} {
        set fall 1.0
    } else {
        set tau [expr {$node / (-[n1_current $trip $tail $less $more $mirror $thermal] * [dict get $mirror gm_id])}]
        set fall [expr {$fall + [ramp_time $stage $tau [expr {$n2 * $threshold}] -1]}]
        set tau_out [expr {$n2 / ($stage * [dict get $inverter gm_id])}]
        set fall [expr {$fall + [ramp_time $pullup $tau_out [expr {$out * $supply / 2.0}] 1]}]
    }
    return [list $rise $fall]
}

# Sizes dictionary in the form that asaro::sizes::read returns
proc asaro::sizing::sizes {candidate} {
    lassign [dict get $candidate pair] pw pl pnf
    lassign [dict get $candidate mirror] mw ml mnf
    lassign [dict get $candidate unit] uw ul
    set inverter [dict get $candidate inverter]
    set result [dict create device [dict create \
        MB [dict create nf 1 rows 1 w $uw l $ul] \
        MP [dict create nf $pnf rows [dict get $candidate rows] w [expr {$pw * $pnf}] l $pl] \
        MN [dict create nf $mnf rows 1 w [expr {$mw * $mnf}] l $ml] \
        MN4 [dict create nf 1 rows 1 w [lindex [dict get $inverter MN4] 0] l [lindex [dict get $inverter MN4] 1]] \
        MP4 [dict create nf 1 rows 1 w [lindex [dict get $inverter MP4] 0] l [lindex [dict get $inverter MP4] 1]]]]
    dict set result units [setting units]
    return $result
}

proc asaro::sizing::footprint {kit candidate} {
    lassign [asaro::layout::footprint [sizes $candidate] $kit] width height
    return [expr {$width * $height}]
}

# Context of one run: tables, limits and the rows' limits
proc asaro::sizing::context {kit coefficient_path gmid_folder} {
    variable cache
    array unset cache
    set limits [asaro::limits::for_kit $kit]
    set context [dict create kit $kit limits $limits \
        coefficient_path $coefficient_path \
        coefficients [coefficients $coefficient_path $kit] \
        table [asaro::gmid::load $kit $gmid_folder]]
    dict set context corners [dict get $limits corners]
    set offset [asaro::limits::spec $limits offset_sigma]
    dict set context monte_carlo [dict get $offset corners]
    dict set context common_modes [dict get [asaro::limits::spec $limits delay] at vcm]
    foreach {row key} {offset_sigma max delay max common_mode_low max common_mode_high min
                       area max supply_current max} {
        dict set context limit $row [dict get [asaro::limits::spec $limits $row] $key]
    }
    dict set context limit offset_stretch [dict get [asaro::limits::spec $limits offset_sigma_stretch] max]
    dict set context leakage [leakage_check $context]
    dict set context inverter [dict get $context leakage inverter]
    return $context
}

# The fast corner at the highest temperature, where MN4 leaks most
proc asaro::sizing::leakage_corner {context} {
    set found ""
    foreach corner [dict get $context corners] {
        if {[dict get $corner process] eq "ff" && ($found eq "" || [dict get $corner temp] > [dict get $found temp])} {
            set found $corner
        }
    }
    if {$found eq ""} {
        fail "the limits of [dict get $context kit] have no ff corner for the leakage of MN4"
    }
    return $found
}

# Threshold shift in V of leakage_sigmas device sigmas of MN4 {w l}, by the law
proc asaro::sizing::leakage_shift {context mn4 corner} {
    lassign $mn4 w l
    set law [coefficient [dict get $context coefficients] nmos A_VT [dict get $corner temp]]
    if {$law eq ""} {
        fail "the leakage of MN4 needs the A_VT of the nmos, which reads not modelled"
    }
    # pair-difference sigma in mV over sqrt(2) gives one device's, in V
    set sigma [expr {[asaro::fit::law_sigma $law $w $l] / sqrt(2.0) / 1000.0}]
    return [expr {[setting leakage_sigmas] * $sigma}]
}

# Deck of MN4 {w l} off, and with its gate at shift volts, both drains at drain volts
proc asaro::sizing::leakage_deck {kit corner mn4 shift drain} {
    lassign $mn4 w l
    set scale [dict get [asaro::kit::get $kit] scale]
    set name [dict get [asaro::kit::device $kit nmos] name]
    return "[join [list "MN4 off-state current at $w/$l um" {*}[asaro::kit::corner_models $kit $corner] \
        ".temp [dict get $corner temp]" \
        "voff off 0 $drain" "vlow low 0 $drain" "vgate gate 0 $shift" \
        "xoff off 0 0 0 $name w=$w$scale l=$l$scale" \
        "xlow low gate 0 0 $name w=$w$scale l=$l$scale" \
        ".control" "set num_threads=1" "op" "let nominal = -i(voff)" "let shifted = -i(vlow)" \
        {echo "nominal = $&nominal"} {echo "shifted = $&shifted"} ".endc" ".end"] \n]\n"
}

# Off-state current of MN4 {w l} at a corner, nominal and with its threshold
# leakage_sigmas device sigmas low (its gate that far above its source). With out
# high MN4 holds the whole supply, where its drain-induced barrier lowering leaks
# more than the gm/ID tables show at half the supply (20.1 against 17.0 nA for
# 0.3/2 um on SG13G2 at ff and 125 C), so it gets a deck of its own at the supply.
proc asaro::sizing::leakage {context mn4 corner {drain ""}} {
    set kit [dict get $context kit]
    if {$drain eq ""} {
        set drain [dict get $corner vdd]
    }
    set shift [leakage_shift $context $mn4 $corner]
    set folder [file join [asaro::kit::root] build runs sizing leakage $kit [join $mn4 _]_$drain]
    set values [asaro::ngspice::run $folder [leakage_deck $kit $corner $mn4 $shift $drain] {nominal shifted} $kit]
    return [dict create leak [dict get $values shifted] nominal [dict get $values nominal] shift $shift drain $drain]
}

# The leakage holds when MN4 takes at most leakage_share of the pull-up current
proc asaro::sizing::leakage_holds {leak pullup} {
    return [expr {$leak <= [setting leakage_share] * $pullup}]
}

# The first inverter of the kit's list whose MN4 leakage holds, with its figures
proc asaro::sizing::leakage_check {context} {
    use $context
    set corner [leakage_corner $context]
    set pullup [expr {[dict get [setting units] ML] * [setting unit_current]}]
    set tried {}
    foreach inverter [setting inverters] {
        set record [dict merge [leakage $context [dict get $inverter MN4] $corner] \
            [dict create inverter $inverter corner [dict get $corner name] pullup $pullup]]
        set leak [dict get $record leak]
        lappend tried $record
        if {[leakage_holds $leak $pullup]} {
            dict set record tried $tried
            return $record
        }
    }
    set last [lindex $tried end]
    fail [format "no inverter of the grid holds the leakage of MN4 at %s to %.0f percent of ML: the last, MN4 %s um,\
        leaks %.3g nA against %.3g nA" [dict get $corner name] [expr {100 * [setting leakage_share]}] \
        [join [dict get $last inverter MN4] /] [expr {[dict get $last leak] * 1e9}] [expr {$pullup * 1e9}]]
}

# Margin of a predicted figure against a row's limit, as a fraction of the limit
proc asaro::sizing::margin {context row value} {
    set limit [dict get $context limit $row]
    if {$row eq "common_mode_high"} {
        return [expr {($value - $limit) / $limit}]
    }
    return [expr {($limit - $value) / $limit}]
}

# The worst corner of a figure: the greatest value, or the least with sense "min"
proc asaro::sizing::worst {values sense} {
    set worst ""
    set where ""
    dict for {corner value} $values {
        if {$worst eq "" || ($sense eq "max" ? $value > $worst : $value < $worst)} {
            set worst $value
            set where $corner
        }
    }
    if {$worst eq ""} {
        fail "no corner to pick a worst from"
    }
    return [list $where $worst]
}

# Every predicted figure of a candidate at every corner
proc asaro::sizing::predict {context candidate} {
    use $context
    set coefficients [dict get $context coefficients]
    set result {}
    foreach corner [dict get $context corners] {
        set name [dict get $corner name]
        set temperature [dict get $corner temp]
        set vdd [dict get $corner vdd]
        set pair [pair_figures $context [dict get $candidate pair] $name]
        set mirror [mirror_figures $context [dict get $candidate mirror] $name]
        set unit [unit_figures $context [dict get $candidate unit] $name]
        set inverter [inverter_figures $context [dict get $candidate inverter] $name]

        if {$name in [dict get $context monte_carlo]} {
            set pair_sigmas [device_sigmas $coefficients pmos [dict get $candidate pair] $temperature]
            set mirror_sigmas [device_sigmas $coefficients nmos [dict get $candidate mirror] $temperature]
            dict set result offset $name [offset_sigma $pair_sigmas $mirror_sigmas \
                [dict get $pair gm_id] [dict get $mirror gm_id]]
            dict set result gm_ratio $name [expr {[dict get $mirror gm_id] / [dict get $pair gm_id]}]
        }
        dict set result low $name [range_low $pair $mirror $temperature]
        dict set result high $name [range_high $pair $unit $vdd $temperature]
        dict set result high_low_supply $name [range_high $pair $unit [expr {0.9 * $vdd}] $temperature]
        set slowest 0.0
        foreach common_mode [dict get $context common_modes] {
            foreach edge [delay $pair $mirror $unit $inverter $vdd $temperature $common_mode] {
                set slowest [expr {max($slowest, $edge)}]
            }
        }
        dict set result delay $name [expr {$slowest * 1e6}]
        dict set result pair $name $pair
        dict set result mirror $name $mirror
        dict set result unit $name $unit
    }
    set units [setting units]
    dict set result supply_current [expr {(1 + [dict get $units MT] + [dict get $units MP3] + [dict get $units ML]) * [setting unit_current] * 1e6}]
    dict set result doubled_tail [expr {(1 + 2 * [dict get $units MT] + [dict get $units MP3]) * [setting unit_current] * 1e6}]
    return $result
}

# The constraint with the least slack over its required margin, and that slack:
# the top of the range at VDD - 10 percent must hold, the binding rows must keep
# margin_binding
proc asaro::sizing::tightest {margins} {
    set least ""
    set found ""
    dict for {row value} $margins {
        set required [expr {$row eq "common_mode_high_low_supply" ? 0.0 : [setting margin_binding]}]
        set value [expr {$value - $required}]
        if {$least eq "" || $value < $least} {
            set least $value
            set found $row
        }
    }
    return [list $found $least]
}

proc asaro::sizing::slack {margins} {
    return [lindex [tightest $margins] 1]
}

# The slower edge at one corner: the rising edge barely depends on the common
# mode, so it is taken at both ends of the delay row's levels, and the falling
# edge, which starts from below the tail node, at the highest level
proc asaro::sizing::worst_delay {context pair mirror unit inverter corner} {
    set levels [lsort -real [dict get $context common_modes]]
    set vdd [dict get $corner vdd]
    set temperature [dict get $corner temp]
    lassign [delay $pair $mirror $unit $inverter $vdd $temperature [lindex $levels 0]] rise
    lassign [delay $pair $mirror $unit $inverter $vdd $temperature [lindex $levels end]] rise_high fall
    return [expr {max($rise, $rise_high, $fall)}]
}

# Options {w l nf} of one device in the grid that the kit's tables cover
proc asaro::sizing::grid {device lengths widths fingers} {
    set options {}
    foreach l $lengths {
        foreach w $widths {
            if {$w ni [dict get $device widths] || $l ni [dict get $device lengths]} {
                continue
            }
            foreach nf $fingers {
                lappend options [list $w $l $nf]
            }
        }
    }
    return $options
}

# Grid options that lie in the kit's tables
proc asaro::sizing::options {context} {
    set kit [dict get $context kit]
    set pmos [asaro::kit::device $kit pmos]
    set nmos [asaro::kit::device $kit nmos]
    set pairs [grid $pmos [setting pair_lengths] [setting pair_widths] [setting pair_fingers]]
    set mirrors [grid $nmos [setting mirror_lengths] [setting mirror_widths] [setting mirror_fingers]]
    set units {}
    foreach option [setting unit_sizes] {
        lassign $option w l
        if {$w in [dict get $pmos widths] && $l in [dict get $pmos lengths]} {
            lappend units $option
        }
    }
    if {[llength $pairs] == 0 || [llength $mirrors] == 0 || [llength $units] == 0} {
        fail "the sizing grid holds no option that the $kit tables cover"
    }
    return [list $pairs $mirrors $units]
}

# Smallest footprint over the row counts that split the pair's fingers
proc asaro::sizing::best_rows {kit candidate} {
    set best ""
    set nf [lindex [dict get $candidate pair] 2]
    foreach rows [setting pair_rows] {
        if {$nf % (2 * $rows) != 0} {
            continue
        }
        dict set candidate rows $rows
        set area [footprint $kit $candidate]
        if {$best eq "" || $area < [lindex $best 1]} {
            set best [list $rows $area]
        }
    }
    return $best
}

# Walks the grid and returns the chosen candidate with its predictions, or an
# infeasible verdict that names the constraint on which the nearest candidate fails
proc asaro::sizing::search {context target} {
    use $context
    lassign [options $context] pairs mirrors units
    set binding [setting margin_binding]
    set corners [dict get $context corners]
    set monte_carlo [dict get $context monte_carlo]
    set coefficients [dict get $context coefficients]
    set considered 0
    set passed {}
    set nearest ""

    # Per-corner figures of every option. An option whose current per finger lies
    # below the table's swept current (under the leakage at a hot corner) is dropped.
    set dropped 0
    foreach {kind array figures} {pairs pair_at pair_figures mirrors mirror_at mirror_figures units unit_at unit_figures} {
        set kept {}
        foreach option [set $kind] {
            if {[catch {
                foreach corner $corners {
                    set name [dict get $corner name]
                    set ${array}($option,$name) [$figures $context $option $name]
                }
            } message options]} {
                if {![string match "*outside the swept current*" $message]} {
                    return -options $options $message
                }
                incr dropped
            } else {
                lappend kept $option
            }
        }
        set $kind $kept
    }

    # A mirror whose diode sits below saturation_thermals UT at some corner is
    # dropped too
    set kept {}
    set unsaturated 0
    foreach option $mirrors {
        set low 0
        foreach corner $corners {
            set name [dict get $corner name]
            if {![mirror_saturated [dict get $mirror_at($option,$name) vgs] [dict get $corner temp]]} {
                set low 1
            }
        }
        if {$low} {
            incr unsaturated
        } else {
            lappend kept $option
        }
    }
    set mirrors $kept

    foreach corner $corners {
        set name [dict get $corner name]
        set inverter_at($name) [inverter_figures $context [dict get $context inverter] $name]
        set largest_unit($name) ""
        foreach option $units {
            if {$largest_unit($name) eq "" || [dict get $unit_at($option,$name) drain] > [dict get $largest_unit($name) drain]} {
                set largest_unit($name) $unit_at($option,$name)
            }
        }
        if {$name in $monte_carlo} {
            foreach option $pairs {
                set pair_sigmas($option,$name) [device_sigmas $coefficients pmos $option [dict get $corner temp]]
            }
            foreach option $mirrors {
                set mirror_sigmas($option,$name) [device_sigmas $coefficients nmos $option [dict get $corner temp]]
            }
        }
    }

    foreach pair $pairs {
        foreach mirror $mirrors {
            incr considered

            # Offset at the Monte Carlo corners
            set offset 0.0
            foreach name $monte_carlo {
                set sigma [offset_sigma $pair_sigmas($pair,$name) $mirror_sigmas($mirror,$name) \
                    [dict get $pair_at($pair,$name) gm_id] [dict get $mirror_at($mirror,$name) gm_id]]
                set offset [expr {max($offset, $sigma)}]
            }
            if {$offset > $target} {
                continue
            }

            # Bottom of the range at every corner
            set low -1e9
            foreach corner $corners {
                set name [dict get $corner name]
                set low [expr {max($low, [range_low $pair_at($pair,$name) $mirror_at($mirror,$name) [dict get $corner temp]])}]
            }
            set low_margin [margin $context common_mode_low $low]

            # Delay once per pair and mirror, with the largest MP3 drain of the unit
            # options. The search stops at the first corner past the limit.
            set slowest ""
            if {$low_margin >= $binding} {
                set slowest 0.0
                set ceiling [expr {[dict get $context limit delay] * 1e-6 / [setting slowdown]}]
                foreach corner $corners {
                    set name [dict get $corner name]
                    set slowest [expr {max($slowest, [worst_delay $context $pair_at($pair,$name) $mirror_at($mirror,$name) \
                        $largest_unit($name) $inverter_at($name) $corner])}]
                    if {$slowest > $ceiling} {
                        break
                    }
                }
            }

            foreach unit $units {
                set high 1e9
                set high_supply 1e9
                foreach corner $corners {
                    set name [dict get $corner name]
                    set temperature [dict get $corner temp]
                    set vdd [dict get $corner vdd]
                    set high [expr {min($high, [range_high $pair_at($pair,$name) $unit_at($unit,$name) $vdd $temperature])}]
                    set high_supply [expr {min($high_supply, [range_high $pair_at($pair,$name) $unit_at($unit,$name) [expr {0.9 * $vdd}] $temperature])}]
                }
                set margins [dict create common_mode_low $low_margin \
                    common_mode_high [margin $context common_mode_high $high] \
                    common_mode_high_low_supply [margin $context common_mode_high $high_supply]]
                if {$slowest ne "" && [slack $margins] >= 0} {
                    dict set margins delay [margin $context delay [expr {$slowest * 1e6 * [setting slowdown]}]]
                }
                set candidate [dict create pair $pair mirror $mirror unit $unit inverter [dict get $context inverter] \
                    offset $offset margins $margins]
                if {[dict exists $margins delay] && [dict get $margins delay] >= $binding} {
                    lassign [best_rows [dict get $context kit] $candidate] rows area
                    dict set candidate rows $rows
                    dict set candidate area $area
                    dict set candidate margins area [margin $context area $area]
                }
                # A candidate that reached the area has all five margins
                set margins [dict get $candidate margins]
                if {[dict size $margins] == 5 && [slack $margins] >= 0} {
                    lappend passed $candidate
                } elseif {$nearest eq "" || [dict size $margins] > [dict size [dict get $nearest margins]]
                          || ([dict size $margins] == [dict size [dict get $nearest margins]]
                              && [slack $margins] > [slack [dict get $nearest margins]])} {
                    set nearest $candidate
                }
            }
        }
    }
    return [dict create considered $considered dropped $dropped unsaturated $unsaturated passed $passed nearest $nearest]
}

# Among the candidates that keep every binding margin, keep those with the
# wanted margin row by row where any still has it, then take the smallest area
proc asaro::sizing::choose {candidates} {
    variable wanted_rows
    set wanted [setting margin_wanted]
    set missed {}
    foreach row $wanted_rows {
        set kept {}
        foreach candidate $candidates {
            if {[dict get $candidate margins $row] >= $wanted} {
                lappend kept $candidate
            }
        }
        if {[llength $kept] > 0} {
            set candidates $kept
        } else {
            lappend missed $row
        }
    }
    set best ""
    foreach candidate $candidates {
        if {$best eq "" || [dict get $candidate area] < [dict get $best area]
            || ([dict get $candidate area] == [dict get $best area] && [dict get $candidate offset] < [dict get $best offset])} {
            set best $candidate
        }
    }
    return [list $best $missed]
}

# The search at a given target, or by default at the stretch row's limit less the
# wanted margin where a sizing of the grid meets it, else at the binding row's
proc asaro::sizing::aimed_search {context target} {
    use $context
    if {$target ne ""} {
        return [dict create aim given target $target search [search $context $target]]
    }
    set wanted [expr {1.0 - [setting margin_wanted]}]
    set stretch [expr {[dict get $context limit offset_stretch] * $wanted}]
    set search [search $context $stretch]
    if {[llength [dict get $search passed]] > 0} {
        return [dict create aim stretch target $stretch search $search]
    }
    set target [expr {[dict get $context limit offset_sigma] * $wanted}]
    return [dict create aim binding target $target stretch_target $stretch search [search $context $target]]
}

# Sizes the comparator of a kit for an offset target in mV, by default the
# target of aimed_search
proc asaro::sizing::size {kit args} {
    set options [dict create -offset-target "" -coefficients "" -gmid ""]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            fail "unknown option $option"
        }
        dict set options $option $value
    }
    set target [dict get $options -offset-target]
    if {$target ne "" && (![string is double -strict $target] || $target <= 0)} {
        fail "the offset target must be a positive number of mV, not '$target'"
    }
    set context [context $kit [dict get $options -coefficients] [dict get $options -gmid]]
    set aimed [aimed_search $context $target]
    set search [dict get $aimed search]
    set target [dict get $aimed target]
    set aim [dict get $aimed aim]
    set result [dict create kit $kit target $target aim $aim considered [dict get $search considered] \
        unsaturated [dict get $search unsaturated] \
        passed [llength [dict get $search passed]] coefficient_path [dict get $context coefficient_path]]
    if {$aim eq "binding"} {
        dict set result stretch_target [dict get $aimed stretch_target]
    }

    if {[llength [dict get $search passed]] == 0} {
        set nearest [dict get $search nearest]
        dict set result feasible 0
        if {$nearest eq ""} {
            dict set result binding offset_sigma
            dict set result reason "no sizing of the grid predicts $target mV or less at every Monte Carlo corner"
        } else {
            set row [lindex [tightest [dict get $nearest margins]] 0]
            dict set result binding $row
            dict set result nearest $nearest
            # The delay search stops at the first corner past the limit, so its margin is an upper bound
            set bound [expr {$row eq "delay" ? " or less" : ""}]
            dict set result reason [format "the nearest sizing that predicts %.3g mV misses %s (margin %.1f percent%s)" \
                [dict get $nearest offset] $row [expr {100.0 * [dict get $nearest margins $row]}] $bound]
        }
        return $result
    }

    lassign [choose [dict get $search passed]] chosen missed
    dict set result feasible 1
    dict set result chosen $chosen
    dict set result short_of_wanted $missed
    dict set result sizes [sizes $chosen]
    dict set result predicted [predict $context $chosen]
    set margins [dict get $chosen margins]
    lassign [worst [dict get $result predicted delay] max] corner slowest
    dict set margins delay [margin $context delay [expr {$slowest * [setting slowdown]}]]
    dict set result margins $margins
    dict set result binding [lindex [tightest $margins] 0]
    dict set result offset_slack [expr {($target - [dict get $chosen offset]) / $target}]
    dict set result check [law_check $context $chosen]
    dict set result context [dict remove $context table]
    return $result
}

proc asaro::sizing::number {value} {
    return [format %g [expr {round($value * 1000.0) / 1000.0}]]
}

# Text of sizes.tcl; its first line names the command and the coefficient table
proc asaro::sizing::sizes_text {result command} {
    set sizes [dict get $result sizes]
    set lines [list "# Generated by $command from [dict get $result coefficient_path_shown] and the gm/ID tables of make gmid" ""]
    foreach name {MB MP MN MN4 MP4} {
        set device [dict get $sizes device $name]
        set line [format "device %-3s -w %-5s -l %-4s" $name [number [dict get $device w]] [number [dict get $device l]]]
        if {[dict get $device nf] > 1} {
            append line " -nf [dict get $device nf]"
        }
        if {[dict get $device rows] > 1} {
            append line " -rows [dict get $device rows]"
        }
        lappend lines [string trimright $line]
    }
    lappend lines ""
    dict for {name count} [dict get $sizes units] {
        lappend lines [format "units %-3s %d" $name $count]
    }
    return "[join $lines \n]\n"
}

# Sizing report in reStructuredText
proc asaro::sizing::fixed {value digits} {
    return [format %.${digits}f $value]
}

proc asaro::sizing::table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines \n]
}

proc asaro::sizing::report_text {result command attempts {hot ""} {netlists ""}} {
    use [dict get $result context]
    set kit [dict get $result kit]
    set context [dict get $result context]
    set predicted [dict get $result predicted]
    set sizes [dict get $result sizes]
    set chosen [dict get $result chosen]
    set margins [dict get $result margins]
    set title "Sizing of the threshold comparator on [string toupper $kit]"
    set source [expr {$attempts eq "" ? "" : " with the stretch attempts of the design folder"}]
    set out [list ".. Generated by $command (lib/asaro/sizing.tcl)$source." "" \
        $title [string repeat = [string length $title]] ""]

    lappend out "These sizes were chosen by ``$command`` from the coefficient table\
        ``[dict get $result coefficient_path_shown]`` and the gm/ID tables of ``make gmid``.\
        The tool walked [dict get $result considered] pair and mirror combinations, each with\
        [llength [setting unit_sizes]] bias units, and [dict get $result passed] of those sizings met the offset target of\
        [dict get $result target] mV at every Monte Carlo corner with at least\
        [expr {int(100 * [setting margin_binding])}] percent predicted margin on every binding row.\
        Of those it took the smallest footprint, after keeping [expr {int(100 * [setting margin_wanted])}]\
        percent on each row where any sizing still could. [aim_text $result $context] [saturation_text $result]" ""

    # Sizes
    lappend out "Sizes" "-----" ""
    set rows {}
    foreach name {MB MP MN MN4 MP4} {
        set device [dict get $sizes device $name]
        set finger [expr {[dict get $device w] / double([dict get $device nf])}]
        lappend rows [list ``$name`` [number [dict get $device w]] [number [dict get $device l]] \
            [dict get $device nf] [number $finger] [dict get $device rows]]
    }
    lappend out [table {Device "W (um)" "L (um)" Fingers "Finger W (um)" Rows} $rows] ""
    set units [dict get $sizes units]
    lappend out "The current sources are built of the unit ``MB``: ``MT`` has [dict get $units MT] units,\
        ``MP3`` [dict get $units MP3] and ``ML`` [dict get $units ML]. ``MN3`` takes the mirror's sizes." ""

    # Rows and margins
    lappend out "Predicted rows" "--------------" ""
    lassign [worst [dict get $predicted offset] max] offset_corner offset_value
    lassign [worst [dict get $predicted delay] max] delay_corner delay_value
    lassign [worst [dict get $predicted low] max] low_corner low_value
    lassign [worst [dict get $predicted high] min] high_corner high_value
    lassign [worst [dict get $predicted high_low_supply] min] supply_corner supply_value
    set slowdown [setting slowdown]
    set rows [list \
        [list "offset sigma" "at most [dict get $context limit offset_sigma] mV" "[fixed $offset_value 3] mV" $offset_corner \
            "[fixed [expr {100 * [margin $context offset_sigma $offset_value]}] 1] %"] \
        [list "delay, extracted (model x [fixed $slowdown 3])" "at most [dict get $context limit delay] us" \
            "[fixed [expr {$delay_value * $slowdown}] 2] us" $delay_corner \
            "[fixed [expr {100 * [dict get $margins delay]}] 1] %"] \
        [list "bottom of the common-mode range" "at most [dict get $context limit common_mode_low] V" "[fixed $low_value 3] V" \
            $low_corner "[fixed [expr {100 * [dict get $margins common_mode_low]}] 1] %"] \
        [list "top of the common-mode range" "at least [dict get $context limit common_mode_high] V" "[fixed $high_value 3] V" \
            $high_corner "[fixed [expr {100 * [dict get $margins common_mode_high]}] 1] %"] \
        [list "top of the range at VDD - 10 percent" "at least [dict get $context limit common_mode_high] V" \
            "[fixed $supply_value 3] V" $supply_corner \
            "[fixed [expr {100 * [dict get $margins common_mode_high_low_supply]}] 1] %"] \
        [list "supply current, peak at the trip point" "at most [dict get $context limit supply_current] uA" \
            "[fixed [dict get $predicted supply_current] 2] uA" "every corner" \
            "[fixed [expr {100 * [margin $context supply_current [dict get $predicted supply_current]]}] 1] %"] \
        [list "area (footprint)" "at most [dict get $context limit area] um2" "[fixed [dict get $chosen area] 0] um2" "" \
            "[fixed [expr {100 * [dict get $margins area]}] 1] %"]]
    lappend out [table {Row Limit Predicted Corner Margin} $rows] ""
    set row [dict get $result binding]
    lappend out "The margin is the distance to the limit as a fraction of the limit. Every binding row must\
        keep [expr {int(100 * [setting margin_binding])}] percent, and the top of the range at VDD - 10 percent\
        must hold. The constraint with the least slack is ``$row``, and the offset target keeps\
        [fixed [expr {100 * [dict get $result offset_slack]}] 1] percent of slack\
        ([fixed $offset_value 3] mV against [dict get $result target] mV)."
    if {[llength [dict get $result short_of_wanted]] > 0} {
        lappend out "No sizing that meets the target keeps [expr {int(100 * [setting margin_wanted])}] percent on\
            [join [dict get $result short_of_wanted] ", "]."
    }
    lappend out "" "The tool does not predict the output levels, the systematic trip point or the trip-point shift\
        with the supply. ``MN3`` matches ``MN1`` in W/L and current density, which keeps the trip point near zero,\
        and sign-off judges these rows on the extracted layout." ""
    set limit [dict get $context limit common_mode_high]
    lappend out "At VDD - 10 percent the top of the range keeps [fixed [expr {1000 * ($supply_value - $limit)}] 0] mV\
        above the row's $limit V at $supply_corner, by the model above." ""
    lappend out {*}[leakage_text $result] ""
    if {$hot ne ""} {
        lappend out {*}$hot ""
    }
    lappend out "With the tail doubled the output-high current is [fixed [dict get $predicted doubled_tail] 2] uA,\
        above the [dict get $context limit supply_current] uA row, so the planted tail fault still breaks it." ""

    # Offset by corner
    lappend out "Offset at the Monte Carlo corners" "---------------------------------" ""
    set coefficients [dict get $context coefficients]
    set rows {}
    foreach name [dict get $context monte_carlo] {
        set corner [asaro::limits::corner [dict get $context limits] $name]
        set temperature [dict get $corner temp]
        set pair [dict get $predicted pair $name]
        set mirror [dict get $predicted mirror $name]
        lappend rows [list $name [fixed [dict get $pair gm_id] 2] [fixed [dict get $mirror gm_id] 2] \
            [fixed [dict get $predicted gm_ratio $name] 3] [fixed [dict get $predicted offset $name] 3]]
    }
    lappend out [table {Corner "pair gm/ID (1/V)" "mirror gm/ID (1/V)" "gm_n/gm_p" "sigma (mV)"} $rows] ""
    set terms {}
    foreach polarity {pmos nmos} {
        foreach name {A_VT A_beta} {
            set law [coefficient $coefficients $polarity $name 27]
            set device [dict get [asaro::kit::device $kit $polarity] name]
            lappend terms [expr {$law eq "" ? "$name of $device is not modelled and adds no term"
                : "$name of $device follows the [law_text $law]"}]
        }
    }
    lappend out "The model adds the pair's threshold term, the mirror's threshold term scaled by gm_n/gm_p,\
        and the current-factor terms over the pair's gm/ID. Each term is the pair-difference sigma of the\
        kit's law (the report \"Matching coefficients\") at the fitted temperature nearest to each corner,\
        for the device drawn as one instance a finger, as the extracted layout holds it. At 25 C,\
        [join $terms {; }].[spreads_text $coefficients]" ""
    lappend out {*}[check_text $result] ""
    if {$netlists ne ""} {
        lappend out {*}$netlists ""
    }

    # Range and delay by corner
    lappend out "Range and delay at every corner" "-------------------------------" ""
    set rows {}
    foreach corner [dict get $context corners] {
        set name [dict get $corner name]
        set pair [dict get $predicted pair $name]
        set mirror [dict get $predicted mirror $name]
        lappend rows [list $name [fixed [dict get $pair vsg] 3] [fixed [dict get $mirror vgs] 3] \
            [fixed [dict get $predicted low $name] 3] [fixed [dict get $predicted high $name] 3] \
            [fixed [dict get $predicted high_low_supply $name] 3] [fixed [dict get $predicted delay $name] 2]]
    }
    lappend out [table {Corner "pair VSG (V)" "mirror VGS (V)" "bottom (V)" "top (V)" "top at 0.9 VDD (V)" \
        "delay, schematic (us)"} $rows] ""
    lappend out "The top of the range is VDD - VSD(tail unit) - VSG(pair), where VSD(tail unit) keeps\
        90 percent of the unit's current (ln(10) UT in weak inversion, 0.68 x 2/(gm/ID) in strong inversion),\
        because the common-mode bench accepts a tail current within 10 percent. A pair in weak inversion still\
        steers in triode, so the bottom is VGS(mirror) + VSD - VSG(pair) - (1/(gm/ID)) ln(1/(1 - exp(-VSD/UT)))\
        with VSD = UT/4, the value that puts the feasibility sizes within 0.05 V of sign-off's figures.\
        The delay is the worse edge at common modes of [join [dict get $context common_modes] {, }] V with\
        [expr {int(1000 * [setting overdrive])}] mV of overdrive into [expr {int([setting load] * 1e15)}] fF,\
        both inputs driven by ideal voltage sources. A source resistance on ``inn`` adds to the delay, because the\
        swing of ``n1`` couples back onto ``inn`` through the gate-drain capacitance of ``MP2``, so the reference must come\
        from a low impedance." ""

    if {$attempts ne ""} {
        lappend out $attempts ""
    }
    return "[join $out \n]\n"
}

# The mirror options dropped for a diode below saturation
proc asaro::sizing::saturation_text {result} {
    set count [dict get $result unsaturated]
    set thermals [setting saturation_thermals]
    if {$count == 0} {
        return "No mirror option of the grid has its diode below $thermals UT of VGS at any corner."
    }
    return "Before the walk it dropped $count mirror options whose diode sits below $thermals UT of VGS at some\
        corner, because there the drain voltages of the mirror and of ``MN3`` move the trip point."
}

# Why the offset target is what it is
proc asaro::sizing::aim_text {result context} {
    set wanted [expr {int(100 * [setting margin_wanted])}]
    switch [dict get $result aim] {
        stretch {
            return "The target is the stretch row's [dict get $context limit offset_stretch] mV less $wanted percent,\
                because a sizing of the grid meets it."
        }
        binding {
            return "No sizing of the grid meets the stretch row's [dict get $context limit offset_stretch] mV less\
                $wanted percent ([dict get $result stretch_target] mV), so the target is the binding row's\
                [dict get $context limit offset_sigma] mV less $wanted percent."
        }
        default {
            return "The target was given on the command line."
        }
    }
}

# The leakage of MN4 against the pull-up of ML, for each inverter tried
proc asaro::sizing::leakage_text {result} {
    set leakage [dict get $result context leakage]
    set share [expr {int(100 * [setting leakage_share])}]
    set rows {}
    foreach record [dict get $leakage tried] {
        set leak [dict get $record leak]
        set pullup [dict get $record pullup]
        lappend rows [list "[join [dict get $record inverter MN4] /]" [fixed [expr {[dict get $record nominal] * 1e9}] 2] \
            [fixed [expr {1000 * [dict get $record shift]}] 1] [fixed [expr {$leak * 1e9}] 2] \
            "[fixed [expr {100 * $leak / $pullup}] 1] %" [expr {[leakage_holds $leak $pullup] ? "holds" : "misses"}]]
    }
    set sigmas [setting leakage_sigmas]
    return [list "Leakage of the output inverter" "------------------------------" "" \
        "With ``out`` high, ``MN4`` is off and its leakage pulls against the one unit of ``ML``. At\
        [dict get $leakage corner] the off-state current of ``MN4`` with its threshold $sigmas device sigmas low\
        (by the kit's A_VT law) must stay at most $share percent of the\
        [fixed [expr {[dict get $leakage pullup] * 1e9}] 0] nA of one ``ML`` unit. The off-state current is\
        simulated with the drain at the full supply, as ``out`` holds it, and the gate that many sigmas above the\
        source. The gm/ID tables hold the drain at half the supply, where drain-induced barrier lowering leaks\
        less. The tool tries the inverters of its list in order and takes\
        the first that holds." "" \
        [table {"MN4 W/L (um)" "Off-state (nA)" "Threshold shift (mV)" "Shifted (nA)" "Share of ML" Verdict} $rows]]
}

# The hot-corner figures of make mc400 on these sizes, where the kit has them
proc asaro::sizing::hot_text {kit sizes_path context} {
    set check [asaro::mc400::hot_check $kit]
    if {$check eq ""} {
        return ""
    }
    set corner [dict get $check corner]
    set path [file join [asaro::kit::root] results mc400 ${kit}_$corner.csv]
    set title "Output high and rising delay at $corner"
    set out [list $title [string repeat - [string length $title]] ""]
    if {[catch {asaro::mc400::read_hot $path $sizes_path} table options]} {
        if {[lrange [dict get $options -errorcode] 0 1] ne {ASARO MC400}} {
            fail "hot-corner table: $table"
        }
        lappend out "``make mc400`` has not run on these sizes yet, so the leakage of ``MN4`` at $corner\
            is judged by the gm/ID tables above alone."
        return $out
    }
    set rows {}
    foreach row [dict get $table rows] {
        set figure [dict get $row figure]
        if {![dict exists {vout_high_v {V 1.0} tpd_rise {us 1e6}} $figure]} {
            fail "hot-corner table $path holds $figure, which the report has no unit for"
        }
        lassign [dict get {vout_high_v {V 1.0} tpd_rise {us 1e6}} $figure] unit scale
        lappend rows [list ``[dict get $row bench]`` ``$figure`` [dict get $row at] \
            "[format %.4g [expr {[dict get $row worst] * $scale}]] $unit" [dict get $row worst_seed] \
            "[format %.4g [expr {[dict get $row mean] * $scale}]] $unit" \
            "[dict get $row samples_failed] of [dict get $row samples]"]
    }
    lappend out "The leakage of ``MN4`` pulls against ``ML`` with ``out`` high, and it is worst in a part whose\
        ``MN4`` threshold lies low. ``make mc400`` runs the supply and delay benches on the extracted layout at\
        $corner over [dict get [lindex [dict get $table rows] 0] samples] samples, the same as the offset's\
        (seed [dict get $table seed]), and the worst sample of\
        each figure is given here. The output-high row asks for at least\
        [dict get [asaro::limits::spec [dict get $context limits] output_high] min] V and the delay row for at\
        most [dict get $context limit delay] us." "" \
        [table {Bench Figure Setting Worst "Worst sample" Mean Failed} $rows]
    return $out
}

# The instances of one side in words, equal ones counted together
proc asaro::sizing::instances_text {instances} {
    set counts {}
    foreach instance $instances {
        lassign $instance w l fingers
        dict incr counts [list [number $w] [number $l] $fingers]
    }
    set parts {}
    dict for {instance count} $counts {
        lassign $instance w l fingers
        set what [expr {$count == 1 ? "one instance" : "$count instances"}]
        lappend parts "$what of $w x $l um[expr {$fingers > 1 ? " in $fingers fingers" : ""}]"
    }
    return [join $parts " and "]
}

# The netlists that make mc400 simulates, in the build folder
proc asaro::sizing::netlist_paths {kit} {
    set root [asaro::kit::root]
    return [dict create \
        extracted [file join $root build signoff threshold_comparator_$kit netlists threshold_comparator.spice] \
        schematic [file join $root build $kit threshold_comparator.spice]]
}

# The sides of one view: read from its netlist where that is there and holds
# the instances that the sizes give, else as the generators draw the sizes.
# Returns {sides source}, source one of read, missing or other.
proc asaro::sizing::view_sides {kit candidate view path} {
    set drawn [drawn_sides $candidate $view]
    if {![file exists $path]} {
        return [list $drawn missing]
    }
    set read [netlist_sides $kit $path]
    if {![same_sides $read $drawn]} {
        return [list $drawn other]
    }
    return [list $read read]
}

# The offset predicted for the instances of the extracted layout at every
# Monte Carlo corner and of the schematic at tt, against make mc400 on these
# sizes where it has run on them
proc asaro::sizing::netlist_text {result sizes_path {paths ""}} {
    use [dict get $result context]
    set kit [dict get $result kit]
    set context [dict get $result context]
    set predicted [dict get $result predicted]
    set chosen [dict get $result chosen]
    set root [asaro::kit::root]
    if {$paths eq ""} {
        set paths [netlist_paths $kit]
    }

    # Instances of each view
    set read {}
    set notes {}
    foreach view {extracted schematic} {
        set path [dict get $paths $view]
        lassign [view_sides $kit $chosen $view $path] sides($view) source
        set shown ``[string map [list $root/ ""] $path]``
        set rule [dict get {extracted "the layout generator's rule of one instance a finger"
            schematic "the schematic writer's rule of one instance of the whole width"} $view]
        switch $source {
            read {
                lappend read $shown
            }
            missing {
                lappend notes "The $view netlist ($shown) was not there when this report was written, so the\
                    prediction takes $rule."
            }
            other {
                lappend notes "The $view netlist ($shown) was made from other sizes, so the prediction takes $rule."
            }
        }
    }
    if {[llength $read] > 0} {
        set notes [linsert $notes 0 "The instances were read from [join $read { and }]."]
    }
    set title "Offset of the simulated netlists"
    set out [list $title [string repeat - [string length $title]] ""]
    lappend out "``make mc400`` runs the offset bench on the extracted layout at the five Monte Carlo corners and on\
        the schematic at tt, and the two netlists draw the devices differently. The extracted layout holds every\
        finger as an instance of its own, for each pair side [instances_text [dict get $sides(extracted) MP1]]\
        and for each mirror side [instances_text [dict get $sides(extracted) MN1]]. The schematic holds\
        [instances_text [dict get $sides(schematic) MP1]] for each pair side and\
        [instances_text [dict get $sides(schematic) MN1]] for each mirror side. [join $notes { }]\
        The prediction takes the law for those instances, each instance with draws of its own."

    # How much the split matters, on the pair's current factor
    set law [coefficient [dict get $context coefficients] pmos A_beta 25]
    if {$law ne "" && [dict get $law form] eq "propagated"} {
        set split [instances_sigma $law [dict get $sides(extracted) MP1]]
        set whole [instances_sigma $law [dict get $sides(schematic) MP1]]
        lappend out "" "In the propagated law the split matters, because the W and L draws of k instances\
            average to 1/sqrt(k) while one instance of many fingers takes a single draw of each. At 25 C the\
            pair's dbeta/beta is [fixed $whole 3] % as the schematic draws it and [fixed $split 3] % as the\
            extracted layout draws it."
    }
    lappend out ""

    # Prediction against the run
    set rows {}
    foreach corner [dict get $context monte_carlo] {
        lappend rows [list extracted $corner [sides_offset $context $predicted $sides(extracted) $corner]]
    }
    lappend rows [list schematic tt [sides_offset $context $predicted $sides(schematic) tt]]
    set mc400 [file join $root results mc400 $kit.csv]
    if {[catch {asaro::mc400::read $mc400 $sizes_path} table options]} {
        if {[lrange [dict get $options -errorcode] 0 1] ne {ASARO MC400}} {
            fail "400-sample table: $table"
        }
        lappend out "``make mc400`` has not run on these sizes yet, so the predictions stand alone." "" \
            [table {Netlist Corner "Predicted sigma (mV)"} [lmap row $rows {
                lassign $row view corner sigma
                list $view $corner [fixed $sigma 3]
            }]]
        return $out
    }
    set cells {}
    foreach row $rows {
        lassign $row view corner sigma
        set measured [dict get $table rows $view $corner]
        set failed [dict get $measured samples_failed]
        lappend cells [list $view $corner [fixed $sigma 3] \
            "[format %.3f [dict get $measured sigma_mv]][expr {$failed > 0 ? " ($failed failed)" : ""}]" \
            [fixed [expr {$sigma / [dict get $measured sigma_mv]}] 3]]
    }
    set samples [dict get $table rows extracted tt samples]
    lappend out "The measured sigmas come from ``[dict get $table made_by]`` on these sizes, $samples samples at\
        each corner (seed [dict get $table seed])." "" \
        [table {Netlist Corner "Predicted sigma (mV)" "make mc400 (mV)" "Predicted/measured"} $cells]
    return $out
}

# The W and L terms of the propagated law in words, where a law of the kit takes it
proc asaro::sizing::spreads_text {coefficients} {
    foreach polarity {pmos nmos} {
        foreach name {A_VT A_beta} {
            set law [coefficient $coefficients $polarity $name 25]
            if {$law eq "" || [dict get $law form] ne "propagated"} {
                continue
            }
            lassign [dict get $law sensitivities] - - table
            set row [lindex [dict values $table] 0]
            return " In the propagated law each instance adds the shifts that its own draws of W and L\
                ([number [dict get $row sigma_w_nm]] nm and [number [dict get $row sigma_l_nm]] nm at one sigma)\
                make in VT and beta, by the sensitivities of the committed sensitivity table at the instance's\
                geometry."
        }
    }
    return ""
}

# A law in words: its form and coefficients, an unresolved term at its bound
proc asaro::sizing::law_text {law} {
    set names {area A width B_W length B_L}
    set parts {}
    dict for {name value} [dict get $law coefficients] {
        lappend parts "[dict get $names $name] = [format %.3g $value]"
    }
    if {[dict get $law form] eq "propagated"} {
        return "propagated law with [join $parts {, }] and W and L terms from the kit's own spreads and sensitivities"
    }
    set form [dict get {area "area law" factor "factor form of the model text" additive "additive law"} \
        [dict get $law form]]
    return "$form with [join $parts {, }]"
}

# The law's sigma at the chosen pair and mirror against a deck of pairs of
# exactly those devices, one instance a side. Returns a dict of rows {device
# geometry coefficient law deck drawn}, the law and the deck for one instance
# of the whole device and the law for one instance a finger, as the prediction
# takes it, and simulated, the geometries whose sensitivities the check
# simulated itself.
# The decks draw with the fit's seed of their geometry moved up by 30000, beyond
# every seed of the fit's MOS and bipolar decks, so that they share no draws.
proc asaro::sizing::law_check {context chosen} {
    use $context
    set kit [dict get $context kit]
    set pairs [setting check_pairs]
    set temperature [setting check_temperature]
    set items {}
    set devices {}
    foreach {polarity key} {pmos pair nmos mirror} {
        lassign [dict get $chosen $key] w l nf
        set width [expr {$w * $nf}]
        lappend items [list $kit $polarity [list $width $l] $temperature $pairs \
            [expr {[asaro::pairs::seed 1 $polarity $width $l] + 30000}]]
        lappend devices [list $polarity $width $l $nf]
    }
    set coefficients [dict get $context coefficients]
    lassign [check_sensitivities $kit $coefficients $devices $temperature] coefficients simulated
    set rows {}
    foreach record [asaro::fit::measure $items] device $devices {
        lassign $device polarity width l nf
        foreach {name field} {A_VT sigma_dvt_mv A_beta sigma_dbeta_pct} {
            set law [coefficient $coefficients $polarity $name $temperature]
            if {$law eq ""} {
                continue
            }
            lappend rows [list [dict get [asaro::kit::device $kit $polarity] name] [list $width $l $nf] $name \
                [asaro::fit::law_sigma $law $width $l] [dict get $record $field] \
                [asaro::fit::law_sigma $law $width $l $nf]]
        }
    }
    return [dict create rows $rows simulated $simulated]
}

# The committed sensitivity table holds the finger widths of the grid, but a
# whole device drawn in the pair deck's fingers may have a finger width off
# the grid (a 4 um mirror is one finger of 4 um). The check then simulates
# that geometry's sensitivities and adds them to the laws it takes. Returns
# the coefficients and the geometries {polarity w l fingers} simulated.
proc asaro::sizing::check_sensitivities {kit coefficients devices temperature} {
    set missing {}
    foreach device $devices {
        lassign $device polarity width l
        foreach name {A_VT A_beta} {
            set law [coefficient $coefficients $polarity $name $temperature]
            if {$law eq "" || [dict get $law form] ne "propagated"} {
                continue
            }
            lassign [dict get $law sensitivities] - - table - - fitted
            set fingers [asaro::pairs::fingers [asaro::kit::device $kit $polarity] $width]
            if {[catch {asaro::sensitivity::row $table $polarity $width $l $fingers $fitted}]} {
                set request [list $polarity $width $l $fingers $fitted]
                if {$request ni $missing} {
                    lappend missing $request
                }
            }
        }
    }
    if {[llength $missing] == 0} {
        return [list $coefficients {}]
    }

    set added [asaro::sensitivity::table [asaro::sensitivity::measure $kit $missing]]
    foreach device $devices {
        set polarity [lindex $device 0]
        foreach name {A_VT A_beta} {
            dict for {fitted law} [dict get $coefficients $polarity $name] {
                if {$law eq "" || [dict get $law form] ne "propagated"} {
                    continue
                }
                set command [dict get $law sensitivities]
                lset command 2 [dict merge [lindex $command 2] $added]
                dict set coefficients $polarity $name $fitted sensitivities $command
            }
        }
    }
    return [list $coefficients [lmap request $missing {lrange $request 0 3}]]
}

proc asaro::sizing::check_text {result} {
    set rows {}
    foreach row [dict get $result check rows] {
        lassign $row device geometry name law deck drawn
        lassign $geometry w l nf
        set unit [expr {$name eq "A_VT" ? "mV" : "%"}]
        lappend rows [list ``$device`` "[number $w] x [number $l] um" "$name ($unit)" [fixed $law 4] [fixed $deck 4] \
            "[fixed [asaro::fit::error_of $law $deck] 1] %" "[fixed $drawn 4] ($nf fingers)"]
    }
    set pairs [setting check_pairs]
    return [list "The law at the chosen sizes" "---------------------------" "" \
        "The kit's law is fitted at the fit and edge geometries, so at the chosen pair and mirror we compare it\
        with a deck of $pairs pairs of exactly those devices at [setting check_temperature] C, one instance a\
        side, with seeds of their own. The error is the law less the deck, over the deck. The last column is\
        the law for the device drawn as one instance a finger, which the offset model takes.[simulated_text $result]" "" \
        [table [list Device Geometry Sigma "Law, one instance" "Deck of $pairs pairs" Error "Law, one instance a finger"] $rows]]
}

# The geometries whose sensitivities the law check simulated itself
proc asaro::sizing::simulated_text {result} {
    set simulated [dict get $result check simulated]
    if {[llength $simulated] == 0} {
        return ""
    }
    set names [lmap entry $simulated {
        lassign $entry polarity w l fingers
        format "%s x %s um in %s" [number $w] [number $l] [expr {$fingers == 1 ? "one finger" : "$fingers fingers"}]
    }]
    return " The committed sensitivity table holds no row for [join $names { and }], as the deck draws it,\
        so the tool simulated its sensitivities for the column \"Law, one instance\"."
}

# Candidate of a sizes dictionary read by asaro::sizes::read, for predictions
# of committed sizes
proc asaro::sizing::candidate {sizes} {
    set result {}
    foreach {key name} {pair MP mirror MN} {
        set device [dict get $sizes device $name]
        set nf [dict get $device nf]
        dict set result $key [list [number [expr {[dict get $device w] / double($nf)}]] \
            [number [dict get $device l]] $nf]
    }
    set unit [dict get $sizes device MB]
    dict set result unit [list [number [dict get $unit w]] [number [dict get $unit l]]]
    foreach name {MN4 MP4} {
        set device [dict get $sizes device $name]
        dict set result inverter $name [list [number [dict get $device w]] [number [dict get $device l]]]
    }
    dict set result rows [dict get $sizes device MP rows]
    return $result
}

# One bench of the design folder on the schematic netlist at one corner of the
# limits, run by our own ngspice runner as a second simulation beside sign-off.
# Returns every value printed under each name, in the order printed.
proc asaro::sizing::bench {kit bench corner_name parameters folder} {
    set root [asaro::kit::root]
    set corner [asaro::limits::corner [asaro::limits::for_kit $kit] $corner_name]
    set netlist [file join $root build $kit threshold_comparator.spice]
    set deck_path [file join $root designs threshold_comparator $kit benches $bench.sp]
    foreach path [list $netlist $deck_path] {
        if {![file readable $path]} {
            fail "the schematic bench needs $path"
        }
    }
    set lines [split [asaro::ngspice::read_text $deck_path "cannot read $deck_path"] \n]

    set deck [list "[lindex $lines 0] (schematic, $corner_name)" ".option seed=1"]
    lappend deck {*}[asaro::kit::corner_models $kit $corner]
    lappend deck ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    dict for {name value} $parameters {
        lappend deck ".param $name=$value"
    }
    lappend deck ".include $netlist" {*}[lrange $lines 1 end]
    set text "[join $deck \n]\n"

    asaro::ngspice::pool [list [list $folder $text $kit]] "" 1
    set log [asaro::ngspice::read_text [file join $folder run.out] "ngspice left no output in $folder"]
    set values {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        if {[string is double -strict $value]} {
            dict lappend values $name $value
        }
    }
    return $values
}

# Attempts at the stretch offset, recorded in the design folder as CSV
proc asaro::sizing::attempts_text {path} {
    if {![file exists $path]} {
        return ""
    }
    set text [asaro::ngspice::read_text $path "cannot read the stretch attempts $path"]
    set all [split [string trim $text] \n]
    set notes [lmap line [lsearch -all -inline -glob $all #*] {string trim [string range $line 1 end]}]
    set lines [lsearch -all -inline -not -glob $all #*]
    set header [split [lindex $lines 0] ,]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [::csv::split $line]
        if {[llength $fields] != [llength $header]} {
            fail "stretch attempts $path: a line has [llength $fields] fields, not [llength $header]"
        }
        lappend rows $fields
    }
    return "Stretch attempts\n----------------\n\n[join $notes { }]\n\n[table $header $rows]"
}

# Writes sizes.tcl into the folder and the report to its path
proc asaro::sizing::write {result command folder report} {
    set root [asaro::kit::root]
    dict set result coefficient_path_shown [string map [list $root/ ""] [dict get $result coefficient_path]]
    file mkdir $folder [file dirname $report]
    set sizes_path [file join $folder sizes.tcl]
    set channel [open $sizes_path w]
    puts -nonewline $channel [sizes_text $result $command]
    close $channel

    set attempts [attempts_text [file join $root designs threshold_comparator [dict get $result kit] attempts.csv]]
    set hot [hot_text [dict get $result kit] $sizes_path [dict get $result context]]
    set netlists [netlist_text $result $sizes_path]
    set channel [open $report w]
    puts -nonewline $channel [report_text $result $command $attempts $hot $netlists]
    close $channel
    return [list $sizes_path $report]
}
