package require tcltest 2.5
namespace import ::tcltest::*
package require asaro

set root [file dirname [file dirname [file normalize [info script]]]]
set committed_folder [file join $root results matching]

# The committed records of every spot of a kit, standing in for a spot run that
# reproduced the tables exactly
proc spots_as_committed {kit} {
    global committed_folder
    set committed [asaro::fit::committed $kit $committed_folder]
    set measured {}
    foreach spot [asaro::spots::items $kit] {
        set record [asaro::spots::committed_record $spot $committed]
        if {$record ne ""} {
            lappend measured $spot $record
        }
    }
    return $measured
}

# The spot records with one figure of one spot scaled
proc spots_scaled {measured device geometry figure factor} {
    set result {}
    foreach {spot record} $measured {
        if {[lindex $spot 1] eq $device && [lindex $spot 2] eq $geometry} {
            dict set record $figure [expr {[dict get $record $figure] * $factor}]
        }
        lappend result $spot $record
    }
    return $result
}

proc spots_failed {rows} {
    lmap row $rows {
        if {[lindex $row end]} continue
        lrange $row 0 3
    }
}

# A copy of the committed tables of a kit in a test folder, with each line
# that matches a pattern passed through a command, which drops it by returning
# an empty line
proc spots_tables {kit name {pattern ""} {command ""}} {
    global committed_folder
    set folder [makeDirectory $name]
    foreach file [list ${kit}_sigmas.csv ${kit}_bipolar_sigmas.csv] {
        set channel [open [file join $committed_folder $file] r]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
        if {$pattern ne ""} {
            set lines [lsearch -all -inline -not -exact [lmap line $lines {
                expr {[regexp -- $pattern $line] ? [{*}$command $line] : $line}
            }] ""]
        }
        set channel [open [file join $folder $file] w]
        puts $channel [join $lines \n]
        close $channel
    }
    return $folder
}

# The list

test spots-1.1 {every kit's list takes each path of the deck writer for both MOS devices and every bipolar device} -body {
    set found {}
    foreach kit {sky130 sg13g2} {
        set paths {}
        set bipolar {}
        set split 0
        foreach spot [asaro::spots::items $kit] {
            lassign $spot path device geometry item
            if {$device in {nmos pmos}} {
                lassign $geometry w l
                set fingers [asaro::pairs::fingers [asaro::kit::device $kit $device] $w]
                set class [expr {$fingers > 1 ? "fingers" : ($w <= 0.5 ? "narrow" : ($l <= 0.18 ? "short" : "plain"))}]
                dict lappend paths $device $class
            } else {
                lappend bipolar $device
                if {[llength [asaro::bipolar::splits [lindex $geometry 1] [lindex $item 4]]] > 1} {
                    incr split
                }
            }
        }
        set capped [dict exists [asaro::kit::device $kit nmos] wmax]
        foreach device {nmos pmos} {
            set wanted [concat plain [expr {$capped ? "fingers" : ""}] narrow short]
            lappend found [expr {[lsort [dict get $paths $device]] eq [lsort $wanted]}]
        }
        lappend found [expr {[lsort -unique $bipolar] eq [lsort [dict keys [dict get [asaro::kit::get $kit] bipolar]]]}] \
            [expr {$split >= 1}]
    }
    set found
} -result {1 1 1 1 1 1 1 1}

test spots-1.2 {spots sit at 25 C, 400 pairs and the seeds of make fit} -body {
    lmap spot [asaro::spots::items sg13g2] {
        lassign $spot path device geometry item
        lassign $item kit device geometry temperature pairs seed
        if {$device in {nmos pmos}} {
            expr {$seed == [asaro::pairs::seed 1 $device {*}$geometry] && $temperature == 25 && $pairs == 400}
        } else {
            expr {$seed == 1 && $temperature == 25 && $pairs == 400}
        }
    }
} -result {1 1 1 1 1 1 1 1 1 1}

test spots-1.3 {a kit without a spot list is refused} -body {
    asaro::spots::items nokit
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

# The comparison

test spots-2.1 {spots that reproduce the committed tables pass, every figure and seed of each} -body {
    set found {}
    foreach kit {sky130 sg13g2} {
        set measured [spots_as_committed $kit]
        set rows [asaro::spots::compare $measured [asaro::fit::committed $kit $committed_folder]]
        lappend found [expr {[llength $measured] / 2}] [llength $rows] [spots_failed $rows]
    }
    set found
} -result {12 30 {} 10 28 {}}

# 0.05 percent is the limit: 0.1 percent off fails either way, 0.01 percent passes either way
test spots-2.2 {a sigma 0.1 percent off fails in both senses, and 0.01 percent off passes in both} -body {
    set committed [asaro::fit::committed sg13g2 $committed_folder]
    set base [spots_as_committed sg13g2]
    set found {}
    foreach factor {1.001 0.999 1.0001 0.9999} {
        set rows [asaro::spots::compare [spots_scaled $base pmos {12 6} sigma_dbeta_pct $factor] $committed]
        lappend found $factor [spots_failed $rows]
    }
    set found
} -result {1.001 {{fingers pmos {12 6} sigma_dbeta_pct}} 0.999 {{fingers pmos {12 6} sigma_dbeta_pct}} 1.0001 {} 0.9999 {}}

test spots-2.3 {just past the tolerance fails and just inside passes, on a bipolar spot} -body {
    set committed [asaro::fit::committed sky130 $committed_folder]
    set base [spots_as_committed sky130]
    set name sky130_fd_pr__pnp_05v5_W0p68L0p68
    lmap factor {1.00051 1.00049} {
        llength [spots_failed [asaro::spots::compare [spots_scaled $base $name {k 2} sigma_dic_pct $factor] $committed]]
    }
} -result {1 0}

test spots-2.4 {a spot whose committed row is missing fails, and says so} -setup {
    set folder [spots_tables sg13g2 spots_missing {^sg13g2,sg13_lv_nmos,[a-z]+,0\.5,2,25,} {apply {{line} {return ""}}}]
} -body {
    set committed [asaro::fit::committed sg13g2 $folder]
    set rows [asaro::spots::compare [spots_as_committed sg13g2] $committed]
    list [spots_failed $rows] [asaro::spots::misses sg13g2 $rows]
} -cleanup {
    removeDirectory spots_missing
} -result {{{narrow nmos {0.5 2} row}} {{sg13g2 sg13_lv_nmos 0.5x2 (narrow): no committed row}}}

test spots-2.5 {a spot drawn with another seed fails} -body {
    set committed [asaro::fit::committed sky130 $committed_folder]
    set measured {}
    foreach {spot record} [spots_as_committed sky130] {
        if {[lindex $spot 1] eq "nmos" && [lindex $spot 2] eq {3 3}} {
            dict set record seed 10608
        }
        lappend measured $spot $record
    }
    spots_failed [asaro::spots::compare $measured $committed]
} -result {{plain nmos {3 3} seed}}

test spots-2.6 {a spot record without its figure fails} -body {
    set committed [asaro::fit::committed sky130 $committed_folder]
    set measured {}
    foreach {spot record} [spots_as_committed sky130] {
        if {[lindex $spot 1] eq "pmos" && [lindex $spot 2] eq {8 0.18}} {
            dict unset record sigma_dvt_mv
        }
        lappend measured $spot $record
    }
    spots_failed [asaro::spots::compare $measured $committed]
} -result {{short pmos {8 0.18} sigma_dvt_mv}}

# The committed tables

test spots-3.1 {a garbled sigma in a committed table is refused with its line} -setup {
    set folder [spots_tables sky130 spots_garbled {^sky130,sky130_fd_pr__pfet_01v8,heldout,3,3,25,} \
        {apply {{line} {regsub {,400,(\d+),[0-9.]+,} $line {,400,\1,2.o7,}}}}]
} -body {
    asaro::fit::committed sky130 $folder
} -cleanup {
    removeDirectory spots_garbled
} -returnCodes error -match glob -result {line * of */spots_garbled/sky130_sigmas.csv has sigma_dvt_mv '2.o7', which is not a valid value there}

test spots-3.2 {a committed line with a field too few is refused} -setup {
    set folder [spots_tables sg13g2 spots_short {^sg13g2,npn13G2,fit,k2,} {apply {{line} {join [lrange [split $line ,] 0 end-1] ,}}}]
} -body {
    asaro::fit::committed sg13g2 $folder
} -cleanup {
    removeDirectory spots_short
} -returnCodes error -match glob -result {committed sigmas: line * of */spots_short/sg13g2_bipolar_sigmas.csv has * fields, not *}

test spots-3.5 {a committed table that gives a geometry twice is refused, naming both lines} -setup {
    set folder [spots_tables sky130 spots_twice {^sky130,sky130_fd_pr__nfet_01v8,heldout,3,3,25,} \
        {apply {{line} {return "$line\n$line"}}}]
} -body {
    asaro::fit::committed sky130 $folder
} -cleanup {
    removeDirectory spots_twice
} -returnCodes error -match glob -result {line * of */spots_twice/sky130_sigmas.csv gives sky130_fd_pr__nfet_01v8 at 3 3 and 25 C again, after line * of */spots_twice/sky130_sigmas.csv}

test spots-3.3 {a missing committed table is refused} -setup {
    set folder [makeDirectory spots_none]
} -body {
    asaro::fit::committed sky130 $folder
} -cleanup {
    removeDirectory spots_none
} -returnCodes error -match glob -result {committed sigmas: cannot read */spots_none/sky130_sigmas.csv*}

test spots-3.4 {a table of another kit is refused} -setup {
    set folder [makeDirectory spots_other]
    foreach file {sigmas bipolar_sigmas} {
        file copy [file join $committed_folder sg13g2_$file.csv] [file join $folder sky130_$file.csv]
    }
} -body {
    asaro::fit::committed sky130 $folder
} -cleanup {
    removeDirectory spots_other
} -returnCodes error -result {line 3 of */spots_other/sky130_sigmas.csv holds kit 'sg13g2', not sky130} -match glob

# The held-out test reads these tables, so it must see what make fit saw: the
# law's held-out errors from the committed sigmas against those that make fit
# wrote beside its coefficients, within the rounding of both tables
test spots-4.1 {the fit from the committed sigmas gives the held-out errors of the coefficient tables} -body {
    set worst 0.0
    set compared 0
    foreach kit {sky130 sg13g2} {
        set fit [asaro::fit::from_tables $kit $committed_folder 25]
        lassign [asaro::report::read_csv [file join $committed_folder $kit.csv]] command rows
        foreach polarity {nmos pmos} {
            set name [dict get [asaro::kit::device $kit $polarity] name]
            dict for {class coefficient} $asaro::fit::coefficients {
                set outcome [dict get $fit devices $polarity 25 $class]
                if {[dict get $outcome value] eq "not modelled"} {
                    continue
                }
                set row [asaro::report::select $rows device $name coefficient [dict get $coefficient name] \
                    temperature_c 25]
                dict for {geometry error} [dict get $outcome law heldout] {
                    set written [dict get [lindex $row 0] law_heldout_${geometry}_pct]
                    set worst [expr {max($worst, abs($error - $written))}]
                    incr compared
                }
            }
        }
    }
    list $compared [expr {$worst < 0.05 ? "within" : "off by $worst"}]
} -result {42 within}

# Sensitivity spots

# The sensitivity rows of SG13G2's MOS spots as the committed table holds them,
# with one figure of one spot moved by a factor and an offset
proc sensitivities_as_committed {{device ""} {geometry ""} {figure ""} {factor 1.0} {offset 0.0}} {
    global committed_folder
    set table [asaro::sensitivity::read sg13g2 $committed_folder]
    set measured {}
    foreach polarity {nmos pmos} {
        dict for {path shape} [dict get $asaro::spots::spots sg13g2 mos] {
            lassign $shape w l
            set fingers [asaro::pairs::fingers [asaro::kit::device sg13g2 $polarity] $w]
            set row [dict merge [dict create polarity $polarity w_um $w l_um $l fingers $fingers temperature_c 25] \
                [asaro::sensitivity::row $table $polarity $w $l $fingers 25]]
            if {$polarity eq $device && $shape eq $geometry} {
                dict set row $figure [expr {[dict get $row $figure] * $factor + $offset}]
            }
            lappend measured [list $path $polarity $shape] $row
        }
    }
    return [list $measured $table]
}

test spots-5.1 {sensitivity spots that reproduce the committed table pass, every figure of each} -body {
    lassign [sensitivities_as_committed] measured table
    set rows [asaro::spots::compare_sensitivities $measured $table]
    list [expr {[llength $measured] / 2}] [llength $rows] [spots_failed $rows]
} -result {8 96 {}}

# 1e-4 of the value is the limit away from zero, in both senses
test spots-5.2 {a sensitivity 2e-4 off fails in both senses, and 0.5e-4 off passes in both} -body {
    set found {}
    foreach factor {1.0002 0.9998 1.00005 0.99995} {
        lassign [sensitivities_as_committed nmos {8 0.18} s_vt_l_mv_nm $factor] measured table
        lappend found $factor [spots_failed [asaro::spots::compare_sensitivities $measured $table]]
    }
    set found
} -result {1.0002 {{short nmos {8 0.18} s_vt_l_mv_nm}} 0.9998 {{short nmos {8 0.18} s_vt_l_mv_nm}} 1.00005 {} 0.99995 {}}

# The VT slope with W of the wide pmos is 6.2e-6 mV/nm, so 1e-5 mV/nm is its limit
test spots-5.3 {near zero the absolute limit holds: 1.1e-5 off fails and 0.9e-5 passes} -body {
    set found {}
    foreach offset {1.1e-5 -1.1e-5 0.9e-5 -0.9e-5} {
        lassign [sensitivities_as_committed pmos {8 0.18} s_vt_w_mv_nm 1.0 $offset] measured table
        lappend found [llength [spots_failed [asaro::spots::compare_sensitivities $measured $table]]]
    }
    set found
} -result {1 1 0 0}

test spots-5.4 {a sensitivity spot that the table lacks fails, and says so} -body {
    lassign [sensitivities_as_committed] measured table
    set table [dict remove $table {nmos 0.5 2.0 1 25.0}]
    set rows [asaro::spots::compare_sensitivities $measured $table]
    list [spots_failed $rows] [asaro::spots::misses sg13g2 $rows]
} -result {{{narrow nmos {0.5 2} row}} {{sg13g2 sg13_lv_nmos 0.5x2 (narrow): no committed row}}}

cleanupTests
