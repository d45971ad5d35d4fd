# Sensitivities of VT and beta to every parameter that a kit's mismatch section
# draws, for the propagated law. One deck a geometry holds the device at its
# nominal model and again with W, L and each area parameter moved up and down
# by a step, and the pair decks' linear-region extraction gives VT and beta of
# each. W and L move by the per-instance spreads of the model text, so each
# central difference is the change that a one-sigma draw makes.

namespace eval asaro::sensitivity {
    variable build [file join [asaro::kit::root] build]

    # Steps of the area parameters: the threshold by 1 mV, the current factor
    # by 1 percent of its nominal value
    variable steps {threshold 0.001 current_factor 0.01}

    # Columns of the committed table after kit, device and geometry
    variable figures {
        vt_v beta_a_v2 s_vt_w_mv_nm s_vt_l_mv_nm s_beta_w_pct_nm s_beta_l_pct_nm
        s_vt_area s_beta_area s_vt_current_mv_pct s_beta_threshold_pct_mv sigma_w_nm sigma_l_nm
    }

    variable scans
    array set scans {}
}

proc asaro::sensitivity::scan {kit polarity} {
    variable scans
    if {![info exists scans($kit,$polarity)]} {
        set scans($kit,$polarity) [asaro::fit::scan $kit $polarity]
    }
    return $scans($kit,$polarity)
}

# Whether the kit draws W or L of each instance, which is where the law propagates
proc asaro::sensitivity::needed {kit} {
    foreach polarity {nmos pmos} {
        if {[dict get [scan $kit $polarity] geometry] eq "modelled"} {
            return 1
        }
    }
    return 0
}

# The parameters that the model text draws for one device: the W and L spreads
# of one instance in nm, and the instance parameter of each area class. A class
# or edge that the text does not draw is refused, because the law needs all four.
proc asaro::sensitivity::drawn {kit polarity} {
    set scan [scan $kit $polarity]
    set name [dict get [asaro::kit::device $kit $polarity] name]
    set nanometres [expr {[dict get $scan scale] eq "u" ? 1e9 : 1e3}]
    set result {}
    foreach term [dict get $scan terms] {
        set parameter [dict get $term parameter]
        set class [dict get $term class]
        if {[dict get $term amplitude] == 0} {
            continue
        }
        if {$class eq "geometry"} {
            # The spread is absolute, so any geometry gives it
            set spread [expr {[asaro::models::amplitude $scan $term 1 1] * $nanometres}]
            dict set result sigma_$parameter $spread
        } elseif {$class in {threshold current_factor}} {
            if {[dict exists $result $class] && [dict get $result $class] ne $parameter} {
                error "$name on $kit draws its $class through both [dict get $result $class] and $parameter"
            }
            dict set result $class $parameter
        }
    }
    foreach key {sigma_w sigma_l threshold current_factor} {
        if {![dict exists $result $key]} {
            error "the model text of $name on $kit draws no [string map {sigma_w W sigma_l L _ { }} $key]\
                term, so its law cannot be propagated"
        }
    }
    return $result
}

# The deck of one geometry at one temperature: the device nominal, with W and
# L each one spread up and down, and with each area parameter one step up and
# down. The area parameters are altered on the model's own instance inside the
# kit's subckt, whose nominal text fixes them.
proc asaro::sensitivity::deck {kit polarity w l fingers temperature} {
    variable steps
    set device [asaro::pairs::check $kit $polarity $w $l]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "a device has one finger or more, not '$fingers'"
    }
    set drawn [drawn $kit $polarity]
    set dw [expr {[dict get $drawn sigma_w] / 1000.0}]
    set dl [expr {[dict get $drawn sigma_l] / 1000.0}]
    set variants [list nominal $w $l {} wup [expr {$w + $dw}] $l {} wdown [expr {$w - $dw}] $l {} \
        lup $w [expr {$l + $dl}] {} ldown $w [expr {$l - $dl}] {}]
    foreach class {threshold current_factor} {
        set nominal [expr {$class eq "threshold" ? 0.0 : 1.0}]
        foreach side {up down} sense {1 -1} {
            lappend variants ${class}_$side $w $l [list [dict get $drawn $class] \
                [expr {$nominal + $sense * [dict get $steps $class]}]]
        }
    }
    return [variants_deck $kit $polarity $fingers $temperature $variants sensitivities.txt \
        "Sensitivities of [dict get $device name] at $w x $l um in $fingers fingers and $temperature C on $kit"]
}

# The deck of one device in several variants on the nominal model, all on one
# gate sweep with the drain of each at the pair decks' voltage. Each variant is
# {name w l alter}, alter being {} or {parameter value} to set on the model's
# own instance inside the kit's subckt, which the nominal text fixes.
proc asaro::sensitivity::variants_deck {kit polarity fingers temperature variants table title} {
    set entry [asaro::kit::get $kit]
    set device [asaro::kit::device $kit $polarity]
    set scale [dict get $entry scale]
    set sign [expr {$polarity eq "pmos" ? -1 : 1}]
    set instance [dict get $device instance]
    set netlist [list ".temp $temperature" "vg g 0 0"]
    set alters {}
    set vectors {}
    foreach {variant width length alter} $variants {
        set size [format "w=%.6g%s l=%.6g%s" $width $scale $length $scale]
        if {$fingers > 1} {
            append size " ng=$fingers"
        }
        lappend netlist "x$variant d$variant g 0 0 [dict get $device name] $size" \
            "vd$variant d$variant 0 [expr {$sign * $asaro::pairs::drain}]"
        lappend vectors "i(vd$variant)"
        if {[llength $alter] == 2} {
            lappend alters [format "alter @%s.x%s.%s\[%s\] = %.6g" [string index $instance 0] $variant $instance \
                {*}$alter]
        }
    }
    set control [list {*}$alters "set wr_singlescale" "set wr_vecnames" "option numdgt=8" \
        "dc vg 0 [expr {$sign * [dict get $entry supply]}] [expr {$sign * $asaro::pairs::step}]" \
        "wrdata $table [join $vectors]"]
    set models [list [lindex [dict get $entry models] 0] [dict get [dict get $entry sections] tt]]
    return [asaro::ngspice::deck $title 1 $models $netlist $control]
}

# VT and beta of each variant named, from the table of a variants deck, as a
# dict of {vt beta}
proc asaro::sensitivity::variant_figures {table variants} {
    set gates [lmap value [dict get $table [lindex [dict keys $table] 0]] {expr {abs($value)}}]
    set measured {}
    foreach variant $variants {
        if {![dict exists $table i(vd$variant)]} {
            error "the table has no current of $variant"
        }
        set currents [lmap value [dict get $table i(vd$variant)] {expr {abs($value)}}]
        if {[catch {asaro::pairs::device $gates $currents} result]} {
            error "$variant: $result"
        }
        dict set measured $variant $result
    }
    return $measured
}

# The figures of one deck's table: VT and beta at the nominal model, and each
# sensitivity by its central difference
proc asaro::sensitivity::extract {kit polarity table} {
    variable steps
    set drawn [drawn $kit $polarity]
    set measured [variant_figures $table {nominal wup wdown lup ldown threshold_up threshold_down
        current_factor_up current_factor_down}]
    lassign [dict get $measured nominal] vt beta

    set result [dict create vt_v $vt beta_a_v2 $beta]
    foreach {edge up down spread} [list w wup wdown [dict get $drawn sigma_w] \
                                        l lup ldown [dict get $drawn sigma_l]] {
        lassign [dict get $measured $up] vt_up beta_up
        lassign [dict get $measured $down] vt_down beta_down
        dict set result s_vt_${edge}_mv_nm [expr {1000.0 * ($vt_up - $vt_down) / (2.0 * $spread)}]
        dict set result s_beta_${edge}_pct_nm [expr {100.0 * ($beta_up - $beta_down) / $beta / (2.0 * $spread)}]
    }

    # The threshold step is in V and the current factor's a fraction
    set step [dict get $steps threshold]
    lassign [dict get $measured threshold_up] vt_up beta_up
    lassign [dict get $measured threshold_down] vt_down beta_down
    dict set result s_vt_area [expr {($vt_up - $vt_down) / (2.0 * $step)}]
    dict set result s_beta_threshold_pct_mv [expr {100.0 * ($beta_up - $beta_down) / $beta / (2000.0 * $step)}]
    set step [dict get $steps current_factor]
    lassign [dict get $measured current_factor_up] vt_up beta_up
    lassign [dict get $measured current_factor_down] vt_down beta_down
    dict set result s_beta_area [expr {($beta_up - $beta_down) / $beta / (2.0 * $step)}]
    dict set result s_vt_current_mv_pct [expr {1000.0 * ($vt_up - $vt_down) / (200.0 * $step)}]
    dict set result sigma_w_nm [dict get $drawn sigma_w]
    dict set result sigma_l_nm [dict get $drawn sigma_l]
    return $result
}

# Rows of the sensitivity table for every {polarity w l fingers temperature}
# asked for, simulated in the pool, in the order asked
proc asaro::sensitivity::measure {kit requests {progress ""}} {
    variable build
    set runs {}
    foreach request $requests {
        lassign $request polarity w l fingers temperature
        set folder [file join $build runs sensitivity $kit $polarity ${w}x${l}_ng${fingers}_T$temperature]
        file delete [file join $folder sensitivities.txt]
        lappend runs [list $folder [deck $kit $polarity $w $l $fingers $temperature] $kit]
    }
    if {[llength $runs] > 0} {
        asaro::ngspice::pool $runs $progress
    }
    set rows {}
    foreach request $requests run $runs {
        lassign $request polarity w l fingers temperature
        set folder [lindex $run 0]
        set table [asaro::ngspice::read_table [file join $folder sensitivities.txt] [asaro::pairs::rows $kit]]
        if {[catch {extract $kit $polarity $table} figures]} {
            error "sensitivities in $folder: $figures"
        }
        lappend rows [dict merge [dict create polarity $polarity w_um $w l_um $l fingers $fingers \
            temperature_c $temperature] $figures]
    }
    return $rows
}

# Every geometry that the table must hold for a kit: each geometry of the fit's
# groups in the fingers of its pair deck, and each finger width and length of
# the gm/ID grid as one finger, which the sizing tool draws one instance apiece.
# Where groups are named, the geometries of those groups alone.
proc asaro::sensitivity::requests {kit temperatures {groups ""}} {
    set requests {}
    set seen {}
    foreach polarity {nmos pmos} {
        set device [asaro::kit::device $kit $polarity]
        set geometries {}
        dict for {group members} $asaro::fit::groups {
            if {$groups ne "" && $group ni $groups} {
                continue
            }
            foreach geometry $members {
                lassign $geometry w l
                lappend geometries [list $w $l [asaro::pairs::fingers $device $w]]
            }
        }
        if {$groups eq ""} {
            foreach w [dict get $device widths] {
                foreach l [dict get $device lengths] {
                    lappend geometries [list $w $l 1]
                }
            }
        }
        foreach geometry $geometries {
            foreach temperature $temperatures {
                set key [list $polarity {*}[lmap value $geometry {expr {double($value)}}] [expr {double($temperature)}]]
                if {[dict exists $seen $key]} {
                    continue
                }
                dict set seen $key 1
                lappend requests [list $polarity {*}$geometry $temperature]
            }
        }
    }
    return $requests
}

# A table of read or table as KIT_sensitivities.csv in folder, its first line
# naming the command
proc asaro::sensitivity::write {kit table folder command} {
    variable figures
    set lines [list "# made by: $command" [join [concat kit device w_um l_um fingers temperature_c $figures] ,]]
    dict for {key values} $table {
        lassign $key polarity w l fingers temperature
        set name [dict get [asaro::kit::device $kit $polarity] name]
        set cells [list $kit $name [format %.6g $w] [format %.6g $l] $fingers [format %.6g $temperature]]
        foreach figure $figures {
            lappend cells [format %.7g [dict get $values $figure]]
        }
        lappend lines [join $cells ,]
    }
    set path [file join $folder ${kit}_sensitivities.csv]
    asaro::fit::write_lines $path $lines
    return $path
}

# The rows of a committed table of a kit, each checked and given as {polarity
# row where}: every column named must be there, the kit and a MOS device of
# it named, and each number column a number, above zero where positive
# names it. A missing table is refused as what it holds.
proc asaro::sensitivity::checked_rows {kit path what numbers positive} {
    if {[catch {asaro::report::read_csv $path} table]} {
        error "$what: $table"
    }
    set names {}
    foreach polarity {nmos pmos} {
        dict set names [dict get [asaro::kit::device $kit $polarity] name] $polarity
    }
    set result {}
    set number 2
    foreach row [lindex $table 1] {
        incr number
        set where "line $number of $path"
        foreach column [concat kit device $numbers] {
            if {![dict exists $row $column]} {
                error "$where has no column $column"
            }
        }
        if {[dict get $row kit] ne $kit} {
            error "$where holds kit '[dict get $row kit]', not $kit"
        }
        if {![dict exists $names [dict get $row device]]} {
            error "$where names device '[dict get $row device]', which is no MOS device of $kit"
        }
        foreach column $numbers {
            set value [dict get $row $column]
            if {![string is double -strict $value] || ($column in $positive && $value <= 0)} {
                error "$where has $column '$value', which is not a valid value there"
            }
        }
        lappend result [list [dict get $names [dict get $row device]] $row $where]
    }
    if {[llength $result] == 0} {
        error "$what: $path holds no row"
    }
    return $result
}

# The committed table of a kit, as a dict from {polarity w l fingers
# temperature}, all numbers as doubles but fingers, to the row. A missing
# table, column or device, a garbled figure or a geometry given twice is
# refused with its line.
proc asaro::sensitivity::read {kit folder} {
    variable figures
    set path [file join $folder ${kit}_sensitivities.csv]
    set result {}
    foreach entry [checked_rows $kit $path sensitivities [concat w_um l_um fingers temperature_c $figures] \
            {w_um l_um beta_a_v2 s_vt_area s_beta_area sigma_w_nm sigma_l_nm}] {
        lassign $entry polarity row where
        set fingers [dict get $row fingers]
        if {![string is integer -strict $fingers] || $fingers < 1} {
            error "$where has fingers '$fingers', which is not a valid value there"
        }
        set key [list $polarity [expr {double([dict get $row w_um])}] [expr {double([dict get $row l_um])}] \
            $fingers [expr {double([dict get $row temperature_c])}]]
        if {[dict exists $result $key]} {
            error "$where gives [dict get $row device] at [dict get $row w_um] x [dict get $row l_um] um in\
                $fingers fingers and [dict get $row temperature_c] C again"
        }
        set values [dict create]
        foreach figure $figures {
            dict set values $figure [dict get $row $figure]
        }
        dict set result $key $values
    }
    return $result
}

# The row of one instance of w x l um in fingers fingers. Where the table has
# no row in those fingers, the row of one finger of w/fingers stands in with
# its W sensitivities divided by the fingers, because the model takes one W
# draw on the total width and divides it among the fingers.
proc asaro::sensitivity::row {table polarity w l fingers temperature} {
    set key [list $polarity [expr {double($w)}] [expr {double($l)}] $fingers [expr {double($temperature)}]]
    if {[dict exists $table $key]} {
        return [dict get $table $key]
    }
    set finger [list $polarity [expr {double($w) / $fingers}] [expr {double($l)}] 1 [expr {double($temperature)}]]
    if {$fingers > 1 && [dict exists $table $finger]} {
        set values [dict get $table $finger]
        foreach figure {s_vt_w_mv_nm s_beta_w_pct_nm} {
            dict set values $figure [expr {[dict get $values $figure] / $fingers}]
        }
        return $values
    }
    error "the sensitivity table has no $polarity at $w x $l um in $fingers fingers and $temperature C,\
        nor one finger of it: run make fit"
}

# What the law of one class takes at an instance: the share of the area term
# that reaches the figure, and the one-sigma shifts of the figure by the W and
# L draws of the instance (mV for the threshold, percent for the current factor)
proc asaro::sensitivity::shifts {kit table polarity class temperature w l {fingers ""}} {
    if {$fingers eq ""} {
        set fingers [asaro::pairs::fingers [asaro::kit::device $kit $polarity] $w]
    }
    set values [row $table $polarity $w $l $fingers $temperature]
    set figure [dict get {threshold vt current_factor beta} $class]
    set unit [dict get {threshold mv current_factor pct} $class]
    return [dict create area [dict get $values s_${figure}_area] \
        width [expr {[dict get $values s_${figure}_w_${unit}_nm] * [dict get $values sigma_w_nm]}] \
        length [expr {[dict get $values s_${figure}_l_${unit}_nm] * [dict get $values sigma_l_nm]}]]
}

# The rows of measure as the table that read gives
proc asaro::sensitivity::table {rows} {
    variable figures
    set result {}
    foreach row $rows {
        set key [list [dict get $row polarity] [expr {double([dict get $row w_um])}] \
            [expr {double([dict get $row l_um])}] [dict get $row fingers] [expr {double([dict get $row temperature_c])}]]
        set values {}
        foreach figure $figures {
            dict set values $figure [dict get $row $figure]
        }
        dict set result $key $values
    }
    return $result
}

# The share of a threshold shift that reaches the extracted VT, for a kit
# whose law has no sensitivity terms: one deck a geometry with the device's
# delvto altered one step up and down on its instance at the nominal model
proc asaro::sensitivity::share_deck {kit polarity w l fingers temperature} {
    variable steps
    set device [asaro::pairs::check $kit $polarity $w $l]
    set step [dict get $steps threshold]
    return [variants_deck $kit $polarity $fingers $temperature \
        [list up $w $l [list delvto $step] down $w $l [list delvto [expr {-$step}]]] shares.txt \
        "Share of a threshold shift in VT of [dict get $device name] at $w x $l um and $temperature C on $kit"]
}

# The share at every geometry of the fit's groups at one temperature, or at
# the {polarity w l} geometries given, as rows {polarity group w_um l_um
# fingers temperature_c s_vt_area}
proc asaro::sensitivity::shares {kit temperature {progress ""} {geometries ""}} {
    variable build
    variable steps
    if {$geometries eq ""} {
        foreach polarity {nmos pmos} {
            dict for {group members} $asaro::fit::groups {
                foreach geometry $members {
                    lappend geometries [list $polarity {*}$geometry $group]
                }
            }
        }
    }
    set runs {}
    set requests {}
    foreach geometry $geometries {
        lassign $geometry polarity w l group
        set fingers [asaro::pairs::fingers [asaro::kit::device $kit $polarity] $w]
        set folder [file join $build runs shares $kit $polarity ${w}x${l}_T$temperature]
        file delete [file join $folder shares.txt]
        lappend runs [list $folder [share_deck $kit $polarity $w $l $fingers $temperature] $kit]
        lappend requests [list $polarity $group $w $l $fingers]
    }
    asaro::ngspice::pool $runs $progress
    set rows {}
    foreach request $requests run $runs {
        lassign $request polarity group w l fingers
        set folder [lindex $run 0]
        set table [asaro::ngspice::read_table [file join $folder shares.txt] [asaro::pairs::rows $kit]]
        if {[catch {variant_figures $table {up down}} measured]} {
            error "shares in $folder: $measured"
        }
        set up [lindex [dict get $measured up] 0]
        set down [lindex [dict get $measured down] 0]
        lappend rows [dict create polarity $polarity group $group w_um $w l_um $l fingers $fingers \
            temperature_c $temperature s_vt_area [expr {abs($up - $down) / (2.0 * [dict get $steps threshold])}]]
    }
    return $rows
}

proc asaro::sensitivity::write_shares {kit rows folder command} {
    set lines [list "# made by: $command" "kit,device,group,w_um,l_um,fingers,temperature_c,s_vt_area"]
    foreach row $rows {
        lappend lines [join [list $kit [dict get [asaro::kit::device $kit [dict get $row polarity]] name] \
            [dict get $row group] [dict get $row w_um] [dict get $row l_um] [dict get $row fingers] \
            [dict get $row temperature_c] [format %.7g [dict get $row s_vt_area]]] ,]
    }
    set path [file join $folder ${kit}_threshold_shares.csv]
    asaro::fit::write_lines $path $lines
    return $path
}

# The committed shares of a kit as a dict from {polarity w l} to the share, at
# the one temperature that the table holds. A missing table or column, a
# garbled or non-positive share, another kit or a geometry given twice is
# refused with its line.
proc asaro::sensitivity::read_shares {kit folder} {
    set path [file join $folder ${kit}_threshold_shares.csv]
    set result {}
    foreach entry [checked_rows $kit $path "threshold shares" {w_um l_um s_vt_area} {w_um l_um s_vt_area}] {
        lassign $entry polarity row where
        set key [list $polarity [expr {double([dict get $row w_um])}] [expr {double([dict get $row l_um])}]]
        if {[dict exists $result $key]} {
            error "$where gives [dict get $row device] at [dict get $row w_um] x [dict get $row l_um] um again"
        }
        dict set result $key [dict get $row s_vt_area]
    }
    return $result
}

# The share of one geometry from read_shares
proc asaro::sensitivity::share {table polarity w l} {
    set key [list $polarity [expr {double($w)}] [expr {double($l)}]]
    if {![dict exists $table $key]} {
        error "the threshold shares have no $polarity at $w x $l um: run bin/asaro-match shares"
    }
    return [dict get $table $key]
}
