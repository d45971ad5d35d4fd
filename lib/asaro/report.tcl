# The matching report, doc/matching.rst, with its plots, from the tables in results/matching.

namespace eval asaro::report {
    variable colours {#1f5fa8 #b8472a #2e8b3a #8a4fb0 #c08a12 #3a9aa8}

    # Held-out error of the kit's law, in percent
    variable acceptance 15.0

    # Sweeps of the sensitivity plot: the length sweep at this finger width and
    # the width sweep at this length, in um, both in one finger
    variable sweep_width 10
    variable sweep_length 1
}

# Rows of a table that the fit wrote: the first line names the command, the
# second the columns. Every column of required must be there. Returns {command
# rows}, each row a dict.
proc asaro::report::read_csv {path {required {}}} {
    if {![file readable $path]} {
        error "cannot read $path: run make fit first"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {![regexp {^# made by: (.+)$} [lindex $lines 0] -> command] || [llength $lines] < 3} {
        error "$path is not a table of the fit: it needs a made-by line, a header and rows"
    }
    set columns [split [lindex $lines 1] ,]
    foreach column $required {
        if {$column ni $columns} {
            error "$path has no column $column: run make fit again"
        }
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "line $number of $path has [llength $fields] fields, not [llength $columns]"
        }
        set row {}
        foreach column $columns field $fields {
            dict set row $column $field
        }
        lappend rows $row
    }
    return [list $command $rows]
}

# The distinct values of a column, numbers in numeric order and names in name order
proc asaro::report::values {rows column} {
    set found [lsort -unique [lmap row $rows {dict get $row $column}]]
    if {[llength $found] > 0 && [string is double -strict [lindex $found 0]]} {
        return [lsort -real $found]
    }
    return $found
}

# The data file beside a plot, in a folder that is made if missing
proc asaro::report::data_file {path} {
    set folder [file dirname $path]
    file mkdir $folder
    return [file join $folder .plot_data.txt]
}

proc asaro::report::select {rows args} {
    set selected {}
    foreach row $rows {
        set keep 1
        foreach {column value} $args {
            if {[dict get $row $column] ne $value} {
                set keep 0
            }
        }
        if {$keep} {
            lappend selected $row
        }
    }
    return $selected
}

proc asaro::report::table {widths header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: [join $widths]" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            if {$cell eq ""} {
                set cell "--"
            }
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines \n]
}

# Items of a sentence: "a", "a and b", "a, b and c"
proc asaro::report::series {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc asaro::report::percent {value} {
    if {$value eq ""} {
        return ""
    }
    return [format %+.1f $value]
}

# Plot of sigma against 1/sqrt(area) at 25 C for one kit and coefficient, with
# the fitted line of each device through the origin
proc asaro::report::plot {kit coefficients sigmas field label path {axis {{1/sqrt(W L) (1/um)} 0:2.1 {top left}}}} {
    set data [data_file $path]
    set channel [open $data w]
    set blocks {}
    set lines {}
    foreach row [select $coefficients temperature_c 25 coefficient [lindex $label 0]] {
        if {[dict get $row value] eq "not modelled"} {
            continue
        }
        set device [dict get $row device]
        lappend lines [list $device [dict get $row value]]
        foreach group {fit edge heldout reported study} {
            set points [select $sigmas device $device temperature_c 25 group $group]
            if {[llength $points] == 0} {
                continue
            }
            foreach sigma $points {
                if {[dict exists $sigma emitter_um2]} {
                    set area [dict get $sigma emitter_um2]
                } else {
                    set area [expr {[dict get $sigma w_um] * [dict get $sigma l_um]}]
                }
                puts $channel "[expr {1.0 / sqrt($area)}] [dict get $sigma $field]"
            }
            puts $channel "\n"
            lappend blocks [list $device $group [llength $lines]]
        }
    }
    close $channel
    if {[llength $lines] == 0} {
        file delete $data
        return 0
    }

    set script [list \
        "set terminal [terminal $path] size 640,420 font 'sans,11'" \
        "set output '$path'" \
        "set termoption noenhanced" \
        "set key [lindex $axis 2]" \
        "set xlabel '[lindex $axis 0]'" \
        "set ylabel 'sigma of [lindex $label 1] ([lindex $label 2])'" \
        "set xrange \[[lindex $axis 1]\]" \
        "set yrange \[0:*\]" \
        "set grid"]
    variable colours
    set names {fit fit edge edge heldout held-out reported reported study study}
    set shapes {fit 7 edge 5 heldout 6 reported 4 study 8}
    set plots {}
    set index 0
    foreach block $blocks {
        lassign $block device group line
        set colour [lindex $colours [expr {($line - 1) % [llength $colours]}]]

        # With more than two devices the key names each device once, by its fit points
        set title "title '$device, [dict get $names $group]'"
        if {[llength $lines] > 2} {
            set title [expr {$group eq "fit" ? "title '$device'" : "notitle"}]
        }
        lappend plots "'$data' index $index using 1:2 with points pt [dict get $shapes $group]\
            lc rgb '$colour' $title"
        incr index
    }
    set index 0
    foreach line $lines {
        lassign $line device value
        lappend plots "$value * x with lines lc rgb '[lindex $colours [expr {$index % [llength $colours]}]]' notitle"
        incr index
    }
    lappend script "plot [join $plots {, }]"
    gnuplot $script $path $data
    return 1
}

# The sentence that names the run behind a figure, from runs, a dict of the
# command of each kit and table; empty where runs does not hold it
proc asaro::report::made_by {runs kit part} {
    if {![dict exists $runs $kit $part]} {
        return ""
    }
    return " From the run ``[dict get $runs $kit $part]``."
}

# Runs gnuplot on a script that draws path from the data file, which it then deletes
proc asaro::report::gnuplot {script path data} {
    set channel [open |[list gnuplot 2>@1] w]
    puts $channel [join $script \n]
    if {[catch {close $channel} message]} {
        error "gnuplot failed on $path: $message"
    }
    file delete $data
    if {![file exists $path] || [file size $path] == 0} {
        error "gnuplot wrote no plot $path"
    }
}

proc asaro::report::terminal {path} {
    return [expr {[file extension $path] eq ".png" ? "pngcairo" : "svg"}]
}

proc asaro::report::value {row} {
    set value [dict get $row value]
    if {$value eq "not modelled"} {
        return "not modelled"
    }
    return [format %.3f $value]
}

# A coefficient with its interval, as "4.814 (4.441 to 5.188)"
proc asaro::report::bounded {row} {
    set value [dict get $row value]
    if {$value eq "not modelled"} {
        return "not modelled"
    }
    return [format "%.3f (%.3f to %.3f)" $value [dict get $row value_lower] [dict get $row value_upper]]
}

proc asaro::report::optional {row column format} {
    if {![dict exists $row $column] || [dict get $row $column] eq ""} {
        return ""
    }
    return [format $format [dict get $row $column]]
}

# A cell that holds a number or a word such as "not separated": the number formatted, the word as it is
proc asaro::report::shown {row column format} {
    set value [dict get $row $column]
    if {[string is double -strict $value]} {
        return [format $format $value]
    }
    return $value
}

# The columns of a kit's MOS table that the report reads
proc asaro::report::kit_columns {} {
    set columns {
        kit device coefficient unit temperature_c value value_lower value_upper value_scatter value_widened
        pairs valid_w_um valid_l_um valid_inside valid_count kit_pair_constant ratio_to_kit unweighted_intercept
        unweighted_slope law law_a law_a_lower law_a_upper law_scatter law_widened law_ratio_to_kit
        law_free_area law_free_scale_w law_free_scale_l
    }
    foreach geometry [dict get $asaro::fit::groups heldout] {
        set label [asaro::fit::label $geometry]
        lappend columns heldout_${label}_pct law_heldout_${label}_pct additive_heldout_${label}_pct
    }
    foreach group {reported study} prefix {residual study} {
        foreach geometry [dict get $asaro::fit::groups $group] {
            set label [asaro::fit::label $geometry]
            lappend columns ${prefix}_${label}_pct law_residual_${label}_pct
        }
    }
    return $columns
}

# The sensitivity table of a kit in folder, checked by the reader that the fit
# and the sizing use. Returns {command rows}.
proc asaro::report::read_sensitivities {kit folder} {
    asaro::sensitivity::read $kit $folder
    return [read_csv [file join $folder ${kit}_sensitivities.csv]]
}

# doc/matching.rst and its plots from results/matching
proc asaro::report::matching {root kits} {
    set results [file join $root results matching]
    set doc [file join $root doc]
    set text {}
    set commands {}
    set sensitivities {}
    foreach kit $kits {
        lassign [read_csv [file join $results $kit.csv] [kit_columns]] command coefficients
        lassign [read_csv [file join $results ${kit}_sigmas.csv]] sigma_command sigmas
        dict set tables $kit [list $coefficients $sigmas]
        dict set runs $kit table $command
        lappend commands $command
        if {[llength [select $coefficients law propagated]] > 0} {
            dict set sensitivities $kit [read_sensitivities $kit $results]
        }
    }

    lappend text \
        ".. Generated by bin/asaro-match report from the tables in results/matching, which" \
        "   [join $commands { and }] wrote." \
        "" \
        "Matching coefficients" \
        "=====================" \
        "" \
        [join {
            "asaro-match learns the area-scaling matching coefficients of each kit from the kit's own statistical models,"
            "in the way that the thesis \"Characterization of Transistor Matching in Silicon-Germanium Heterojunction"
            "Bipolar Transistors\" measures silicon (sections 2.2 and 2.3)."
            "Pairs of one device are simulated at a set of geometries with the kit's mismatch section loaded,"
            "the standard deviation of the pair difference is taken over the pairs,"
            "and the coefficient is the slope of that sigma against 1/sqrt(W L)."
            "Every coefficient is for the difference of a pair, so it is the square root of 2 larger than the"
            "per-device constant that a kit's model file holds. Bipolar devices are fitted the same way, by the"
            "spread of their collector current against the emitter area of k devices in parallel (section 2.3.2)."
        }] \
        ""

    lappend text \
        "Method" \
        "------" \
        "" \
        [join {
            "One ngspice deck holds every pair of one device, geometry and temperature, because both kits draw mismatch"
            "per instance while the netlist is parsed. Each pair has its own drain sources, and one DC sweep measures all"
            "of them: the drain sits at 50 mV from the source and the gate is swept from 0 to the supply in 5 mV steps."
            "For every device, VT is the gate voltage at maximum transconductance less ID/gm and half the drain voltage"
            "(linear extrapolation), and beta is that maximum transconductance over the drain voltage."
            "Per pair we take dVT = VT1 - VT2 and dbeta/beta = (beta1 - beta2)/((beta1 + beta2)/2)."
        }] \
        "" \
        [join {
            "Every sigma from N pairs has the same relative standard error, 1/sqrt(2(N - 1)), about 3.5 percent at 400 pairs."
            "The fit therefore weights each point by 1/sigma^2, which is a regression of 1 against x/sigma through the"
            "origin with x = 1/sqrt(W L), done with tcllib's math::statistics. The unweighted line with intercept is"
            "listed as a diagnostic only. Each geometry and device draws with a seed of its own, the same at every"
            "temperature, so that the temperature trend is seen on the same pairs."
        }] \
        "" \
        [table {14 40 46} {Group "W x L (um)" Use} [group_rows]] \
        "" \
        [join {
            "Before any deck runs, the model scan reads the kit's mismatch section for every agauss or gauss call that is"
            "not commented out and follows it through .param chains to the instance parameter it feeds. A coefficient"
            "with no term behind it reads \"not modelled\". Where the term is a plain area law, the fitted coefficient"
            "is compared with the square root of 2 times the kit's constant."
        }] \
        ""

    foreach kit $kits {
        lassign [dict get $tables $kit] coefficients sigmas
        set title "[string toupper $kit] at 25 C"
        lappend text $title [string repeat - [string length $title]] ""
        set rows {}
        foreach row [select $coefficients temperature_c 25] {
            lappend rows [list [dict get $row device] "[dict get $row coefficient] ([dict get $row unit])" \
                [bounded $row] [optional $row kit_pair_constant %.3f] [optional $row ratio_to_kit %.3f] \
                [percent [dict get $row heldout_3x3_pct]] [percent [dict get $row heldout_12x6_pct]]]
        }
        lappend text [table {24 13 19 11 9 12 12} \
            {Device Coefficient "Fitted (95 % interval)" "Kit x sqrt(2)" Ratio "3 x 3 (%)" "12 x 6 (%)"} $rows] ""

        set rows {}
        foreach row [select $coefficients temperature_c 25] {
            if {[dict get $row value] eq "not modelled"} {
                continue
            }
            lappend rows [list [dict get $row device] [dict get $row coefficient] \
                [percent [dict get $row residual_0.5x0.5_pct]] [percent [dict get $row residual_1x1_pct]] \
                [percent [dict get $row residual_2x1_pct]] [percent [dict get $row study_3x10_pct]] \
                "[optional $row unweighted_intercept %.3f] + [optional $row unweighted_slope %.3f] x"]
        }
        lappend text "Residuals of the geometries outside the fit, in percent, and the unweighted diagnostic line:" "" \
            [table {26 10 12 10 10 12 20} \
                {Device Coefficient "0.5 x 0.5" "1 x 1" "2 x 1" "3 x 10" "Unweighted"} $rows] ""

        foreach {coefficient field label} {
            A_VT sigma_dvt_mv {dVT mV}
            A_beta sigma_dbeta_pct {dbeta/beta %}
        } {
            set name matching/${kit}_[string tolower $coefficient].svg
            set label [list $coefficient {*}$label]
            if {[plot $kit $coefficients $sigmas $field $label [file join $doc $name]]} {
                lappend text ".. figure:: $name" "" [join [list \
                    "   Sigma of [lindex $label 1] against 1/sqrt(W L) on [string toupper $kit] at 25 C, with the" \
                    "fitted lines.[made_by $runs $kit table]"]] ""
            }
        }
    }

    lappend text {*}[law_section $tables $sensitivities $kits]
    lappend text {*}[sensitivity_section $tables $sensitivities $kits $doc]
    lappend text {*}[share_section $results $kits]
    lappend text {*}[interval_section $results $tables $kits]
    lappend text "Reading the tables" "------------------" "" [join [findings $tables $kits] "\n\n"] ""

    set bipolar {}
    foreach kit $kits {
        set tablesof {}
        foreach part {bipolar bipolar_sigmas bipolar_sweeps bipolar_scan} {
            lassign [read_csv [file join $results ${kit}_$part.csv]] command rows
            lappend tablesof $rows
            dict set bipolar_runs $kit $part $command
        }
        dict set bipolar $kit $tablesof
    }
    lappend text {*}[bipolar_section $bipolar $kits $doc $bipolar_runs]

    lappend text "Temperature" "-----------" "" \
        [join {
            "The whole fit repeats at 25, 50, 75 and 100 C on the same pairs. Each row gives the coefficient at each"
            "temperature and its change from 25 to 100 C."
        }] ""
    set rows {}
    foreach kit $kits {
        set coefficients [concat [lindex [dict get $tables $kit] 0] [lindex [dict get $bipolar $kit] 0]]
        set seen {}
        foreach row $coefficients {
            set key [list [dict get $row device] [dict get $row coefficient]]
            if {$key in $seen} {
                continue
            }
            lappend seen $key
            set cells [list {*}$key]
            set values {}
            foreach temperature {25 50 75 100} {
                set found [select $coefficients device [lindex $key 0] coefficient [lindex $key 1] \
                    temperature_c $temperature]
                set cell [expr {[llength $found] ? [value [lindex $found 0]] : ""}]
                lappend cells $cell
                lappend values $cell
            }
            set first [lindex $values 0]
            set last [lindex $values end]
            if {[string is double -strict $first] && [string is double -strict $last]} {
                set change [expr {100.0 * ($last - $first) / $first}]
                lappend cells [percent $change]
            } else {
                lappend cells ""
            }
            lappend rows $cells
        }
    }
    lappend text [table {26 10 10 10 10 10 12} {Device Coefficient "25 C" "50 C" "75 C" "100 C" "Change (%)"} $rows] ""
    lappend text {*}[temperature_section $tables $bipolar $kits $doc \
        [lsort -unique [lmap kit $kits {dict get $bipolar_runs $kit bipolar}]]]

    set speed [file join $results speed.csv]
    lappend text "Speed" "-----" ""
    if {[file exists $speed]} {
        lassign [read_csv $speed] command runs
        foreach run $runs {
            lappend text [format [join {
                "On %s at %s x %s um and %s samples, one deck of all the pairs took %.1f s and one ngspice run"
                "a sample took %.1f s in all, each method on one worker, so the one-deck method is %.1f times faster."
                "Most of a single run goes into reading the kit's models, which the one deck does once."
                "The two methods gave a sigma of dVT of %.3f and %.3f mV, which agree within the standard error of"
                "400 pairs. The command was %s."
            }] [dict get $run device] [dict get $run w_um] [dict get $run l_um] [dict get $run samples] \
                [dict get $run one_deck_s] [dict get $run per_sample_s] \
                [dict get $run ratio] [dict get $run sigma_one_deck_mv] [dict get $run sigma_per_sample_mv] \
                "``$command``"] ""
        }
    } else {
        lappend text "The speed benchmark (make bench-fit) has not been run yet." ""
    }

    set path [file join $doc matching.rst]
    set channel [open $path.new w]
    puts -nonewline $channel [join $text \n]
    close $channel
    file rename -force $path.new $path
    return $path
}

# The groups of geometries with their use, from the fit's own lists
proc asaro::report::group_rows {} {
    variable acceptance
    set uses [list \
        fit      "the thesis's area coefficient, and the kit's law" \
        edge     "the kit's law only: narrow and long, wide and short, and at the pair lengths of the sizing grid" \
        heldout  "prediction error (predicted less measured, over measured), accepted within\
            [format %g $acceptance] percent on the kit's law" \
        reported "residual (measured less predicted, over predicted)" \
        study    "residual at the aspect ratio of the SG13G2 mirror"]
    set rows {}
    foreach group {fit edge heldout reported study} {
        set sizes [lmap geometry [dict get $asaro::fit::groups $group] {join $geometry " x "}]
        lappend rows [list [string map {heldout held-out} $group] [join $sizes ", "] [dict get $uses $group]]
    }
    return $rows
}

# A term of the kit's law as the table holds it: its value, or "not resolved"
# with its upper bound, or "not modelled"
proc asaro::report::term {row column} {
    set value [dict get $row $column]
    if {$value eq "not resolved"} {
        return [format "not resolved (below %.3f)" [dict get $row ${column}_upper]]
    }
    if {[string is double -strict $value]} {
        return [format "%.3f (%.3f to %.3f)" $value [dict get $row ${column}_lower] [dict get $row ${column}_upper]]
    }
    return $value
}

# The kit's law of every device: its form from the model text, its area term
# against the kit's constant, the free-scale check, and its held-out errors
# beside those of the additive law and of the area coefficient
proc asaro::report::law_section {tables sensitivities kits} {
    set text [list "The kit's law" "-------------" "" [join {
        "The thesis's area law holds only where the kit's mismatch is a pure area term, so each coefficient also"
        "gets the law that its model text gives. The form is chosen from the model scan, not by hand. Where the"
        "term is a plain area constant, the law is the area law. Where the area term is multiplied by geometry"
        "factors (the SKY130 nfet), every edge part still falls with area, so the shape is taken from the text and"
        "only A is fitted, as sigma = A F(W, L)/sqrt(W L) with F the text's factor over its value at a very large"
        "device."
    }] ""]

    dict for {kit table} $sensitivities {
        set rows [lindex $table 1]
        lappend text [format [join {
            "%s draws the threshold and current-factor parameters of each instance (delvto and factuo) as area"
            "terms and, beside them, W and L of each instance by fixed spreads of %s and %s nm"
            "(``sg13g2_lv_*_dw_mm`` and ``_dl_mm``). The W spread applies to the total width, which the model"
            "divides among the fingers. A W or L draw moves VT and beta by the sensitivity of the device at its"
            "geometry, which the model sets but does not state as a number. We therefore measure the"
            "sensitivities on the nominal model (the next section) and propagate the draws through them. For a"
            "pair the law is::"
        }] [string toupper $kit] [join [values $rows sigma_w_nm] /] [join [values $rows sigma_l_nm] /]] "" \
            "   sigma^2 = (S_A A)^2/(W L) + 2 (S_W sigma_W)^2 + 2 (S_L sigma_L)^2" "" [join {
            "Here S_W and S_L are the changes of VT (mV/nm) or of beta (%/nm) per nm of W and of L, sigma_W and"
            "sigma_L are the spreads, and S_A is the share of an area draw that reaches the extracted figure. The"
            "factor 2 is there because both devices of a pair draw their own W and L. Only A is fitted, and the W"
            "and L part of every variance is taken from the model text alone."
        }] "" [join {
            "For comparison, the additive law sigma^2 = A^2/(W L) + B_W^2/W^2 + B_L^2/L^2 is fitted beside it, with"
            "free width and length terms. Its shape suits beta, whose shifts follow 1/W and 1/L closely, but not"
            "VT. The L shift of VT is the slope of the threshold roll-off, which falls much faster than 1/L, so a"
            "B_L that fits the short edge geometries overstates every longer device."
        }] ""
    }

    lappend text [join {
        "Every law is fitted to the fit and edge geometries together, by weighted least squares of the variance"
        "(each point divided by its own variance times its relative standard error, sqrt(2/(N - 1))), with every"
        "squared term held at zero or above. A is given with its 95 percent interval (the section below) and,"
        "where the kit has a plain constant, over the square root of 2 times that constant. A regression of"
        "several terms is refused where the condition number of its weighted design, with its columns scaled to"
        "unit length, exceeds 1000. Geometries of aspect ratios 1 and 2 alone give an infinite one, because there"
        "1/(W L) equals (2/3)/W^2 + (1/3)/L^2 exactly."
    }] ""
    if {[dict size $sensitivities] > 0} {
        lappend text [join {
            "To check that the model text is read right, the rows of the propagated law are fitted once more with"
            "a free area term and a free scale on its W part and on its L part (the free-fit columns). Scales"
            "near 1 confirm the measured sensitivities, and a scale far from 1 would mean that the text is not"
            "read right. The free fit is printed only and never predicts."
        }] ""
    }

    set reasons {}
    foreach kit $kits {
        set all [lindex [dict get $tables $kit] 0]
        set coefficients {}
        foreach row [select $all temperature_c 25] {
            if {[dict get $row value] ne "not modelled"} {
                lappend coefficients $row
            }
        }
        set free 0
        foreach row $coefficients {
            if {[dict get $row law_free_area] ne ""} {
                set free 1
            }
        }
        set rows {}
        foreach row $coefficients {
            set cells [list [dict get $row device] "[dict get $row coefficient] ([dict get $row unit])" \
                [dict get $row law] [term $row law_a] [optional $row kit_pair_constant %.3f] \
                [optional $row law_ratio_to_kit %.3f]]
            if {$free} {
                lappend cells [shown $row law_free_area %.3f] [shown $row law_free_scale_w %.3g] \
                    [shown $row law_free_scale_l %.3g]
            }
            lappend rows $cells
            set form [dict get $row law]
            if {![dict exists $reasons $form]} {
                dict set reasons $form "[dict get $row device] on [string toupper $kit]"
            }
        }
        set header {Device Coefficient Law "A (95 % interval)" "Kit x sqrt(2)" Ratio}
        set widths {20 12 10 20 9 7}
        if {$free} {
            lappend header "Free fit, A" "W scale" "L scale"
            set widths {18 11 10 18 8 7 10 8 8}
        }
        lappend text "[string toupper $kit] at 25 C:" "" [table $widths $header $rows] ""

        set laws [list "of the kit's law" "of the thesis's area coefficient"]
        if {[has_additive $coefficients]} {
            set laws [linsert $laws 1 "of the additive law"]
        }
        lappend text "Held-out errors on [string toupper $kit] at 25 C, in percent, [series $laws]:" \
            "" [heldout_table $coefficients] ""
        lappend text "Residuals of the kit's law on [string toupper $kit] at 25 C, in percent, at the geometries\
            outside the fit (the area law's are in the section of the kit above):" "" \
            [geometry_table $coefficients {reported study} {percent [dict get $row law_residual_${label}_pct]}] ""
        lappend text [acceptance_text $kit $all] ""
        if {$free} {
            lappend text [free_text $coefficients [dict get $sensitivities $kit]] ""
        }
    }
    set lines {}
    dict for {form where} $reasons {
        lappend lines "The $form form, as for $where, is taken because [dict get $asaro::fit::reasons $form]."
    }
    lappend text [join $lines] ""
    return $text
}

# Whether any row holds the additive law's held-out errors
proc asaro::report::has_additive {coefficients} {
    foreach row $coefficients {
        foreach geometry [dict get $asaro::fit::groups heldout] {
            if {[dict get $row additive_heldout_[asaro::fit::label $geometry]_pct] ne ""} {
                return 1
            }
        }
    }
    return 0
}

# Held-out errors of the kit's law, of the additive law where it was fitted and
# of the thesis's area coefficient, one row a coefficient and law
proc asaro::report::heldout_table {coefficients} {
    set labels [lmap geometry [dict get $asaro::fit::groups heldout] {asaro::fit::label $geometry}]
    set additive [has_additive $coefficients]
    set rows {}
    foreach row $coefficients {
        set laws [list [dict get $row law] law_heldout_]
        if {$additive} {
            lappend laws additive additive_heldout_
        }
        lappend laws "area coefficient" heldout_
        foreach {name prefix} $laws {
            set cells [list [dict get $row device] [dict get $row coefficient] $name]
            foreach label $labels {
                lappend cells [percent [dict get $row ${prefix}${label}_pct]]
            }
            lappend rows $cells
        }
    }
    set widths [concat {18 9 12} [lrepeat [llength $labels] [expr {61 / [llength $labels]}]]]
    return [table $widths [concat {Device Coefficient Law} [lmap label $labels {string map {x " x "} $label}]] $rows]
}

# Whether the kit's law meets the held-out acceptance at every temperature, and
# where the additive law would miss it at 25 C
proc asaro::report::acceptance_text {kit coefficients} {
    variable acceptance
    set misses {}
    set additive {}
    foreach row $coefficients {
        if {[dict get $row value] eq "not modelled"} {
            continue
        }
        foreach geometry [dict get $asaro::fit::groups heldout] {
            set label [asaro::fit::label $geometry]
            set where [format "%s um for %s of %s" [join $geometry " x "] [dict get $row coefficient] \
                [dict get $row device]]
            set error [dict get $row law_heldout_${label}_pct]
            if {$error ne "" && abs($error) > $acceptance} {
                dict lappend misses $where [list [dict get $row temperature_c] [percent $error]]
            }
            set error [dict get $row additive_heldout_${label}_pct]
            if {$error ne "" && abs($error) > $acceptance && [dict get $row temperature_c] == 25} {
                lappend additive "$where ([percent $error] percent)"
            }
        }
    }
    set limit [format %g $acceptance]
    if {[llength $misses] == 0} {
        set sentences [list "Every held-out error of the kit's law on [string toupper $kit] lies within the\
            $limit percent acceptance at every temperature of the fit."]
    } else {
        set places {}
        dict for {where found} $misses {
            lappend places "$where at [series [lmap pair $found {lindex $pair 0}]] C\
                ([series [lmap pair $found {lindex $pair 1}]] percent)"
        }
        set sentences [list "The kit's law on [string toupper $kit] misses the $limit percent acceptance at\
            [series $places]."]
    }
    if {[llength $additive] > 0} {
        lappend sentences "The additive law would miss it at 25 C at [series $additive]."
    }
    return [join $sentences]
}

# The free-scale check of the propagated law at 25 C. A scale counts as
# resolved where its part of the variance reaches the standard error of one
# variance at some fit or edge geometry.
proc asaro::report::free_text {coefficients table} {
    set rows [lindex $table 1]
    set resolved {}
    set unresolved {}
    set error [expr {100.0 * sqrt(2.0 / ([dict get [lindex $coefficients 0] pairs] - 1))}]
    foreach row $coefficients {
        set area [dict get $row law_free_area]
        if {$area eq ""} {
            continue
        }
        if {![string is double -strict $area]} {
            lappend unresolved "the free fit of [dict get $row coefficient] of [dict get $row device] (it reads $area)"
            continue
        }
        set largest {width 0.0 length 0.0}
        foreach group {fit edge} {
            foreach geometry [dict get $asaro::fit::groups $group] {
                lassign [draw_shares $rows $row {*}$geometry] width length
                dict set largest width [expr {max([dict get $largest width], $width)}]
                dict set largest length [expr {max([dict get $largest length], $length)}]
            }
        }
        set found {}
        foreach part {width length} letter {W L} {
            set value [dict get $row law_free_scale_[string index $part 0]]
            set share [dict get $largest $part]
            if {[string is double -strict $value] && $share >= $error} {
                lappend found [format "%.3g (%s)" $value $letter]
            } else {
                lappend unresolved [format "the %s scale of %s of %s (it reads %s, and its part is at most %.2g\
                    percent of any fit or edge variance)" $letter [dict get $row coefficient] [dict get $row device] \
                    [shown $row law_free_scale_[string index $part 0] %.3g] $share]
            }
        }
        if {[llength $found] > 0} {
            lappend resolved "[series $found] for [dict get $row coefficient] of [dict get $row device]"
        }
    }
    set sentences {}
    if {[llength $resolved] > 0} {
        lappend sentences "At 25 C the free fit gives scales of [series $resolved]."
    }
    if {[llength $unresolved] > 0} {
        lappend sentences [format "%s %s not resolved, against the %.1f percent standard error of one variance." \
            [string totitle [series $unresolved] 0 0] [expr {[llength $unresolved] > 1 ? "are" : "is"}] $error]
    }
    return [join $sentences]
}

# The row of the sensitivity table for one device at w x l um and 25 C, in the
# fingers of its pair deck, which are the most that the table holds there
proc asaro::report::sensitivity_row {rows device w l} {
    set found ""
    foreach row $rows {
        if {[dict get $row device] eq $device && [dict get $row temperature_c] == 25
                && [dict get $row w_um] == $w && [dict get $row l_um] == $l
                && ($found eq "" || [dict get $row fingers] > [dict get $found fingers])} {
            set found $row
        }
    }
    if {$found eq ""} {
        error "the sensitivity table has no row of $device at $w x $l um and 25 C: run make fit again"
    }
    return $found
}

# The parts of a pair's variance, in percent, that the W and L draws make at w
# x l um by the propagated law with the fitted A of a kit's table row
proc asaro::report::draw_shares {rows row w l} {
    lassign [dict get {A_VT {vt mv} A_beta {beta pct}} [dict get $row coefficient]] figure unit
    set values [sensitivity_row $rows [dict get $row device] $w $l]
    set area [expr {([dict get $values s_${figure}_area] * [dict get $row law_a]) ** 2 / ($w * $l)}]
    set width [expr {2.0 * ([dict get $values s_${figure}_w_${unit}_nm] * [dict get $values sigma_w_nm]) ** 2}]
    set length [expr {2.0 * ([dict get $values s_${figure}_l_${unit}_nm] * [dict get $values sigma_l_nm]) ** 2}]
    set total [expr {$area + $width + $length}]
    return [list [expr {100.0 * $width / $total}] [expr {100.0 * $length / $total}]]
}

# The sensitivities behind the propagated law, with their plot, and the
# validity range of the thesis's area coefficient beside them
proc asaro::report::sensitivity_section {tables sensitivities kits doc} {
    variable sweep_width
    variable sweep_length
    if {[dict size $sensitivities] == 0} {
        return {}
    }
    set steps $asaro::sensitivity::steps
    set text [list "Sensitivities" "-------------" "" [format [join {
        "The propagated law takes its W and L shifts and its S_A from the kit's nominal model, with no mismatch"
        "loaded, by the same linear-region extraction as the pair decks. One deck a geometry and temperature holds"
        "the device as drawn, with W and with L moved up and down by one spread, and with the threshold and"
        "current-factor parameters of the mismatch section stepped up and down on the model's own instance (by %g"
        "mV and by %g percent). Each sensitivity is the central difference of its pair of variants. The table"
        "holds every geometry of the fit's groups, in the fingers of its pair deck, and every finger width and"
        "length of the gm/ID grid in one finger, at every temperature of the fit."
    }] [expr {1000.0 * [dict get $steps threshold]}] [expr {100.0 * [dict get $steps current_factor]}]] ""]
    set others {}
    foreach kit $kits {
        if {![dict exists $sensitivities $kit]} {
            lappend others [string toupper $kit]
        }
    }
    if {[llength $others] > 0} {
        lappend text "[series $others] [expr {[llength $others] > 1 ? "draw" : "draws"}] no W or L per instance,\
            so [expr {[llength $others] > 1 ? "their laws need" : "its law needs"}] no sensitivities." ""
    }

    dict for {kit table} $sensitivities {
        lassign $table command rows
        set coefficients [select [lindex [dict get $tables $kit] 0] temperature_c 25]
        set fingered {}
        dict for {group members} $asaro::fit::groups {
            foreach geometry $members {
                set fingers [dict get [sensitivity_row $rows [lindex [values $rows device] 0] {*}$geometry] fingers]
                if {$fingers > 1} {
                    dict lappend fingered $fingers [join $geometry " x "]
                }
            }
        }
        if {[dict size $fingered] > 0} {
            set parts {}
            foreach fingers [lsort -integer [dict keys $fingered]] {
                lappend parts "[series [dict get $fingered $fingers]] um in $fingers"
            }
            lappend text "On [string toupper $kit] a geometry wider than the widest finger is drawn in fingers, as in\
                its pair deck: [series $parts]." ""
        }
        set name matching/${kit}_sensitivities.svg
        if {[sensitivity_plot $rows [file join $doc $name]]} {
            lappend text ".. figure:: $name" "" [format [join {
                "   Sensitivities of VT (top) and beta (bottom) on %s at 25 C, measured on the nominal model:"
                "the change per nm of L against L at W = %s um (left), the change per nm of W against W at"
                "L = %s um (middle), and the share S_A of an area draw that reaches the figure against L at"
                "W = %s um (right), each in one finger. The dashed lines are 1/L and 1/W, for VT drawn through"
                "the shortest point. From the run ``%s``, which wrote ``results/matching/%s_sensitivities.csv``."
            }] [string toupper $kit] $sweep_width $sweep_length $sweep_width $command $kit] ""
        }
        lappend text [sensitivity_findings $rows $coefficients] ""
        lappend text {*}[validity_text $kit $rows $coefficients [lindex [dict get $tables $kit] 1]]
    }
    return $text
}

# The study of the threshold shares on each kit whose law has no sensitivity
# terms: the share at every held-out geometry and the held-out errors of the
# threshold law as it stands and refitted with the shares
proc asaro::report::share_section {results kits} {
    set text {}
    foreach kit $kits {
        if {[asaro::sensitivity::needed $kit]} {
            continue
        }
        lassign [read_csv [file join $results ${kit}_threshold_shares.csv] {kit device group w_um l_um s_vt_area}] \
            command rows
        set shares [asaro::sensitivity::read_shares $kit $results]
        set study [asaro::fit::share_study $kit $results]
        set table {}
        set lowest ""
        dict for {polarity outcome} $study {
            set name [dict get [asaro::kit::device $kit $polarity] name]
            dict for {geometry errors} [dict get $outcome heldout] {
                lassign [split $geometry x] w l
                set share [asaro::sensitivity::share $shares $polarity $w $l]
                if {$lowest eq "" || $share < [lindex $lowest 0]} {
                    set lowest [list $share $name $geometry]
                }
                lappend table [list $name "[string map {x " x "} $geometry] um" [format %.3f $share] \
                    [percent [lindex $errors 0]] [percent [lindex $errors 1]]]
            }
        }
        set low [lmap row $rows {dict get $row s_vt_area}]
        lappend text "A study: the share of a threshold draw on [string toupper $kit]" \
            [string repeat - [string length "A study: the share of a threshold draw on [string toupper $kit]"]] "" \
            [format [join {
                "%s draws no W or L, so its law has no sensitivities, and it takes every"
                "threshold draw to reach the extracted VT in full. The share that does was measured on the nominal"
                "model, one deck a geometry with the instance's delvto moved 1 mV up and down, at every geometry of"
                "the fit's groups at 25 C (``%s``). It lies between %.3f and %.3f, and is least at %s um on"
                "``%s`` (%.3f). The table gives the held-out errors at 25 C of the threshold law as it stands and of"
                "the same law fitted again with each area term times the share of its geometry."
            }] [string toupper $kit] $command [tcl::mathfunc::min {*}$low] [tcl::mathfunc::max {*}$low] \
                [string map {x " x "} [lindex $lowest 2]] [lindex $lowest 1] [lindex $lowest 0]] "" \
            [table {26 12 8 10 14} {Device Geometry Share "Law (%)" "Law with shares (%)"} $table] "" \
            [join {
                "The shares mend the one held-out miss of the kit, the pfet at 0.6 x 0.16 um, and move the other"
                "errors by a few percent either way. The kit keeps its law for now, because a new law means a new"
                "sizing and a new ``make mc400`` of its comparator, and the miss stands in the pending list."
            }] ""
    }
    return $text
}

# The rows of one device at 25 C in one finger, at the given width or length,
# in order of the other
proc asaro::report::sweep {rows device column value} {
    set other [dict get {w_um l_um l_um w_um} $column]
    set found {}
    foreach row $rows {
        if {[dict get $row device] eq $device && [dict get $row temperature_c] == 25
                && [dict get $row fingers] == 1 && [dict get $row $column] == $value} {
            lappend found [list [dict get $row $other] $row]
        }
    }
    return [lmap pair [lsort -real -index 0 $found] {lindex $pair 1}]
}

# Values of each device as "0.97 on both devices" where they agree, else as
# "0.78 on a and 1.49 on b"
proc asaro::report::each {values devices} {
    if {[llength [lsort -unique $values]] == 1} {
        return "[lindex $values 0] on [expr {[llength $devices] == 2 ? "both devices" : "every device"}]"
    }
    return [series [lmap value $values device $devices {format "%s on %s" $value $device}]]
}

# Sentences on what the plot shows: how fast the L shift of VT falls against
# 1/L, how close beta keeps to 1/L and 1/W, and where S_A departs from 1
proc asaro::report::sensitivity_findings {rows coefficients} {
    variable sweep_width
    variable sweep_length
    set devices [values $rows device]
    set falls {}
    set ratios {}
    set factor ""
    set beta_short {}
    set beta_long {}
    set widest 0.0
    set area_short {}
    set area_long {}
    foreach device $devices {
        set lengths [sweep $rows $device w_um $sweep_width]
        set short [lindex $lengths 0]
        set long ""
        foreach row $lengths {
            if {[dict get $row l_um] == $sweep_length} {
                set long $row
            }
        }
        if {$short eq "" || $long eq ""} {
            error "the sensitivity table has no length sweep of $device at W = $sweep_width um: run make fit again"
        }
        set first [dict get $short l_um]
        lappend falls [format "from %.3g to %.2g mV/nm on %s" [expr {-[dict get $short s_vt_l_mv_nm]}] \
            [expr {-[dict get $long s_vt_l_mv_nm]}] $device]
        lappend ratios [format %.0f [expr {[dict get $short s_vt_l_mv_nm] / [dict get $long s_vt_l_mv_nm]}]]
        set factor [format %.1f [expr {$sweep_length / $first}]]
        lappend beta_short [format %.2f [expr {-[dict get $short s_beta_l_pct_nm] * $first / 0.1}]]
        lappend beta_long [format %.2f [expr {-[dict get $long s_beta_l_pct_nm] * $sweep_length / 0.1}]]
        lappend area_short [format %.2f [dict get $short s_beta_area]]
        lappend area_long [format %.2f [dict get $long s_beta_area]]
        foreach row [sweep $rows $device l_um $sweep_length] {
            set ratio [expr {[dict get $row s_beta_w_pct_nm] * [dict get $row w_um] / 0.1}]
            set widest [expr {max($widest, abs($ratio - 1.0))}]
        }
    }
    set vt 0.0
    foreach row $rows {
        set vt [expr {max($vt, abs([dict get $row s_vt_area] - 1.0))}]
    }
    set sentences [list [format [join {
        "At W = %s um, -S_L of VT falls %s, by %s times from L = %s to %s um where 1/L would give %s."
        "That is the threshold roll-off, not a drawn length, and it is why the additive law's B_L, which follows"
        "1/L from the short edge geometries, overstates VT at long L."
    }] $sweep_width [series $falls] [series $ratios] $first $sweep_length $factor]]
    set worst [additive_worst $coefficients A_VT]
    if {$worst ne ""} {
        lappend sentences $worst
    }
    lappend sentences [format [join {
        "Over 1/L, -S_L of beta is %s at L = %s um and %s at %s um. S_W of beta at L = %s um lies within %.0f"
        "percent of 1/W at every width, as beta = W/L asks."
    }] [each $beta_long $devices] $sweep_length [each $beta_short $devices] $first $sweep_length \
        [expr {100.0 * $widest}]]
    lappend sentences [format [join {
        "S_A of VT is 1 within %.1f percent everywhere in the table, so a threshold draw reaches VT whole."
        "S_A of beta falls at short L, from %s at %s um to %s at %s um, because velocity saturation and the"
        "series resistance take up part of a current-factor draw there."
    }] [expr {100.0 * $vt}] [each $area_long $devices] $sweep_length [each $area_short $devices] $first]
    return [join $sentences]
}

# The held-out geometry where the additive law misses a coefficient most at 25
# C, beside the propagated law's error there, as a sentence
proc asaro::report::additive_worst {coefficients coefficient} {
    set worst ""
    foreach row [select $coefficients coefficient $coefficient] {
        foreach geometry [dict get $asaro::fit::groups heldout] {
            set label [asaro::fit::label $geometry]
            set error [dict get $row additive_heldout_${label}_pct]
            if {$error ne "" && ($worst eq "" || abs($error) > abs([lindex $worst 1]))} {
                set worst [list $geometry $error]
            }
        }
    }
    if {$worst eq ""} {
        return ""
    }
    set geometry [lindex $worst 0]
    set label [asaro::fit::label $geometry]
    set additive {}
    set propagated {}
    foreach row [select $coefficients coefficient $coefficient] {
        lappend additive [percent [dict get $row additive_heldout_${label}_pct]]
        lappend propagated [percent [dict get $row law_heldout_${label}_pct]]
    }
    return [format [join {
        "At %s um, where the additive law misses %s most of the held-out geometries, it is off by %s percent"
        "and the propagated law by %s percent (%s)."
    }] [join $geometry " x "] [string range $coefficient 2 end] [series $additive] [series $propagated] \
        [series [lmap row [select $coefficients coefficient $coefficient] {dict get $row device}]]]
}

# Where the thesis's area coefficient holds at 25 C, beside the part of the
# variance that the W and L draws make, with sentences on why
proc asaro::report::validity_text {kit rows coefficients sigmas} {
    set limit $asaro::fit::validity_limit
    set text [list [join {
        "The thesis's area coefficient is set beside the sensitivities here. The table gives where the plain area"
        "law holds at 25 C (the section on it below explains the reading) and the part of the pair variance, in"
        "percent, that the W and L draws make by the propagated law at the fit, edge and held-out geometries."
    }] ""]
    set cells {}
    set shares {}
    foreach row $coefficients {
        if {[dict get $row law] ne "propagated"} {
            continue
        }
        set line [list [dict get $row device] [dict get $row coefficient] [range_cell $row]]
        foreach group {fit edge heldout} {
            set parts {}
            foreach geometry [dict get $asaro::fit::groups $group] {
                lassign [draw_shares $rows $row {*}$geometry] width length
                lappend parts [expr {$width + $length}]
                dict lappend shares [list [dict get $row device] [dict get $row coefficient]] \
                    [list $geometry [expr {$width + $length}]]
            }
            lappend line [format "%.1f to %.1f" [tcl::mathfunc::min {*}$parts] [tcl::mathfunc::max {*}$parts]]
        }
        lappend cells $line
    }
    lappend text [table {20 11 23 15 15 16} {Device Coefficient "Area law holds from" Fit Edge Held-out} $cells] ""

    set error [expr {100.0 * sqrt(2.0 / ([dict get [lindex $coefficients 0] pairs] - 1))}]
    set ratios [lmap geometry [dict get $asaro::fit::groups fit] {
        expr {max([lindex $geometry 0], [lindex $geometry 1]) / double(min([lindex $geometry 0], [lindex $geometry 1]))}
    }]
    set low [tcl::mathfunc::min {*}$ratios]
    set high [tcl::mathfunc::max {*}$ratios]
    set sentences {}
    foreach coefficient {A_VT A_beta} field {area_law_dvt_pct area_law_dbeta_pct} name {VT beta} {
        set members [select $coefficients coefficient $coefficient law propagated]
        if {[llength $members] == 0} {
            continue
        }
        set fit {}
        set large {}
        set missed_all {}
        set ranges {}
        set kit_ratios {}
        set misses {}
        set outside 1
        foreach row $members {
            set key [list [dict get $row device] $coefficient]
            foreach pair [dict get $shares $key] {
                lassign $pair geometry share
                if {$geometry in [dict get $asaro::fit::groups fit]} {
                    lappend fit $share
                } elseif {$share >= $error} {
                    lappend large $geometry
                }
            }
            lappend ranges "[range_cell $row] on [dict get $row device]"
            lappend kit_ratios [optional $row ratio_to_kit %.2f]
            set missed {}
            foreach sigma [select $sigmas device [dict get $row device] temperature_c 25] {
                if {abs([dict get $sigma $field]) > $limit} {
                    set w [dict get $sigma w_um]
                    set l [dict get $sigma l_um]
                    lappend missed "$w x $l"
                    lappend missed_all [list [expr {double($w)}] [expr {double($l)}]]
                    set aspect [expr {max($w, $l) / double(min($w, $l))}]
                    if {$aspect >= $low && $aspect <= $high} {
                        set outside 0
                    }
                }
            }
            if {[llength $missed] > 0} {
                lappend misses "[series $missed] um on [dict get $row device]"
            }
        }
        set large [lsort -unique $large]
        set explained 1
        foreach geometry $missed_all {
            if {[lsearch -exact [lmap member $large {lmap value $member {expr {double($value)}}}] $geometry] < 0} {
                set explained 0
            }
        }
        set most [format %.1f [tcl::mathfunc::max {*}$fit]]
        set least [format %.1f [tcl::mathfunc::min {*}$fit]]
        if {$most < $error} {
            set sentence [format [join {
                "For %s the draws make at most %s percent of the variance at the fit geometries, so the area"
                "coefficient is the kit's area term itself (%s times the kit's constant times sqrt(2)) and holds"
                "from %s."
            }] $name $most [series $kit_ratios] [series $ranges]]
            if {[llength $large] > 0} {
                set longest [tcl::mathfunc::max {*}[lmap geometry $large {lindex $geometry 1}]]
                append sentence " The draws reach the [format %.1f $error] percent standard error of a variance only\
                    at [series [lmap geometry $large {join $geometry " x "}]] um, none of them longer than\
                    $longest um."
            }
        } else {
            set sentence [format [join {
                "For %s the draws make %s to %s percent of the variance even at the fit geometries. There the W"
                "and L parts fall with area as the area term does, because the fit's aspect ratios lie between %g"
                "and %g, so the area coefficient takes them in and comes out %s times the kit's constant times"
                "sqrt(2). It holds from %s."
            }] $name $least $most [format %g $low] [format %g $high] [series $kit_ratios] [series $ranges]]
        }
        if {[llength $misses] > 0} {
            append sentence " It misses by more than [format %g $limit] percent at [series $misses]"
            if {$most < $error} {
                append sentence [expr {$explained ? ", where the draws are large." : "."}]
            } else {
                append sentence [expr {$outside ? ", every one of them off the fit's aspect ratios." : "."}]
            }
        }
        lappend sentences $sentence
    }
    lappend text [join $sentences] ""
    return $text
}

# The sensitivities of both devices at 25 C in six panels: VT on the top row
# and beta below, against L, against W and, for S_A, against L again
proc asaro::report::sensitivity_plot {rows path} {
    variable colours
    variable sweep_width
    variable sweep_length
    set devices [values $rows device]
    set data [data_file $path]
    set channel [open $data w]
    set anchor ""
    foreach device $devices {
        foreach row [sweep $rows $device w_um $sweep_width] {
            puts $channel [join [list [dict get $row l_um] [expr {-[dict get $row s_vt_l_mv_nm]}] \
                [expr {-[dict get $row s_beta_l_pct_nm]}] [dict get $row s_vt_area] [dict get $row s_beta_area]]]
            if {$anchor eq ""} {
                set anchor [list [dict get $row l_um] [expr {-[dict get $row s_vt_l_mv_nm]}]]
            }
        }
        puts $channel "\n"
        foreach row [sweep $rows $device l_um $sweep_length] {
            puts $channel "[dict get $row w_um] [dict get $row s_vt_w_mv_nm] [dict get $row s_beta_w_pct_nm]"
        }
        puts $channel "\n"
    }
    close $channel
    if {$anchor eq ""} {
        file delete $data
        return 0
    }

    # Each panel: title, x label, y label, log axes, y range, data block, column, key, reference
    lassign $anchor first value
    set panels [list \
        [list "VT, length" "L (um)" "-S_L (mV/nm)" xy *:* 0 2 {bottom left} "$value * $first / x title '1/L'"] \
        [list "VT, width" "W (um)" "S_W (mV/nm)" x *:* 1 2 {top right} ""] \
        [list "VT, area" "L (um)" S_A x 0.6:1.05 0 4 {bottom right} ""] \
        [list "beta, length" "L (um)" "-S_L (%/nm)" xy *:* 0 3 {bottom left} "0.1 / x title '1/L'"] \
        [list "beta, width" "W (um)" "S_W (%/nm)" xy *:* 1 3 {bottom left} "0.1 / x title '1/W'"] \
        [list "beta, area" "L (um)" S_A x 0.6:1.05 0 5 {bottom right} ""]]
    set script [list \
        "set terminal [terminal $path] size 1080,680 font 'sans,10'" \
        "set output '$path'" \
        "set termoption noenhanced" \
        "set multiplot layout 2,3" \
        "set grid"]
    foreach panel $panels {
        lassign $panel title xlabel ylabel logs range block column key reference
        lappend script "unset logscale" "set logscale $logs" "set title '$title'" "set xlabel '$xlabel'" \
            "set ylabel '$ylabel'" "set yrange \[$range\]" "set key $key"
        set plots {}
        set index 0
        foreach device $devices {
            lappend plots "'$data' index [expr {2 * $index + $block}] using 1:$column with linespoints pt 7 ps 0.6\
                lc rgb '[lindex $colours $index]' title '$device'"
            incr index
        }
        if {$reference ne ""} {
            lappend plots "$reference dt 2 lc rgb 'black'"
        }
        lappend script "plot [join $plots {, }]"
    }
    lappend script "unset multiplot"
    gnuplot $script $path $data
    return 1
}

# The intervals, their check against refits at other seeds, and where the plain
# area law holds
proc asaro::report::interval_section {results tables kits} {
    set text [list "Confidence intervals" "--------------------" "" [join {
        "A sigma from N pairs carries the relative standard error 1/sqrt(2(N - 1)), so every coefficient's"
        "interval follows from the design of its regression with that error on each point. The residuals are"
        "checked against the same error: where their chi-square passes its 5 percent point on n - p degrees of"
        "freedom (n geometries, p terms), the law misses by more than sampling explains. The standard errors are"
        "then scaled by the chi-square per degree of freedom (the scatter columns of the tables) and taken with"
        "Student's t, where otherwise the normal quantile is used. Every interval is two-sided at 95 percent. The"
        "bounds of a term of the kit's law are the square roots of the bounds of its fitted square, and a lower"
        "bound below zero reads 0."
    }] ""]

    set widened {}
    foreach kit $kits {
        foreach row [select [lindex [dict get $tables $kit] 0] temperature_c 25] {
            if {[dict get $row value] eq "not modelled"} {
                continue
            }
            if {[dict get $row value_widened]} {
                lappend widened [format "the area coefficient %s of %s (scatter %.2f)" \
                    [dict get $row coefficient] [dict get $row device] [dict get $row value_scatter]]
            }
            if {[dict get $row law_widened]} {
                lappend widened [format "the kit's law of %s of %s (%.2f)" \
                    [dict get $row coefficient] [dict get $row device] [dict get $row law_scatter]]
            }
        }
    }
    if {[llength $widened] > 0} {
        lappend text "At 25 C the residuals widen the intervals of [series $widened]." ""
    }

    set found 0
    foreach kit $kits {
        set path [file join $results ${kit}_refit.csv]
        if {![file exists $path]} {
            continue
        }
        incr found
        lassign [read_csv $path] command rows
        lassign [read_csv [file join $results ${kit}_refit_pools.csv]] pools_command pools
        set fits [dict get [lindex $rows 0] fits]
        lappend text [format [join {
            "The intervals were checked on %s at 25 C by a second method: both MOS devices were fitted again over"
            "the fit and edge geometries at %d more seeds (make refit, which ran ``%s``), with no two decks of the"
            "%d fits drawing with the same seed. For each coefficient the table gives the mean of the %d fits, the"
            "spread (their standard deviation), the root mean square of the fits' own sampling errors and the ratio"
            "of the two, which should lie near 1. The interval's error is the root mean square of the errors that the"
            "intervals use, wider than sampling where the residuals widened them. Where it is wider than the spread"
            "as well, the seeds do not reproduce the widening, as a misfit of the law that is the same at every seed"
            "would not. The terms of the kit's law are compared as the squares that its regression fits. Two pools"
            "judge the errors, each of coefficients drawn independently of one another (one a device and class)."
        }] [string toupper $kit] [expr {$fits - 1}] $command $fits $fits] ""
        set names {A A law_A "law A^2" law_B_W "law B_W^2" law_B_L "law B_L^2"}
        set cells {}
        foreach row $rows {
            lappend cells [list [dict get $row device] [dict get $row coefficient] \
                [dict get $names [dict get $row term]] \
                [format %.4g [dict get $row mean]] [format %.3g [dict get $row spread]] \
                [format %.3g [dict get $row sampling_error]] [format %.2f [dict get $row ratio]] \
                [format %.3g [dict get $row reported_error]] [expr {[dict get $row resolved] ? "yes" : "no"}]]
        }
        lappend text [table {16 10 11 12 11 11 9 11 9} \
            {Device Coefficient Term Mean Spread "Sampling error" Ratio "Interval's error" Resolved} $cells] ""
        set titles {area_coefficient "the thesis's area coefficients" law_area_term "the area terms of the kit's law"}
        set sentences {}
        foreach pool $pools {
            lappend sentences [format [join {
                "Pooled over %s (%d coefficients), the ratio is %.3f on %d degrees of freedom, %s the band of %.3f"
                "to %.3f that holds 95 percent of such pools when the errors are right."
            }] [dict get $titles [dict get $pool pool]] [llength [split [dict get $pool members] ";"]] \
                [dict get $pool ratio] [dict get $pool freedom] \
                [expr {[dict get $pool passes] ? "inside" : "outside"}] [dict get $pool low] [dict get $pool high]]
        }
        lappend text "[join $sentences] An error off by a factor of 2 would put a pool near 0.5 or 2." ""

        # Refits that hold width or length terms were run on the additive law
        set laws [lsort -unique [lmap row [select [lindex [dict get $tables $kit] 0] temperature_c 25] {
            dict get $row law}]]
        set edges 0
        foreach row $rows {
            if {[dict get $row term] in {law_B_W law_B_L}} {
                set edges 1
            }
        }
        if {"propagated" in $laws && $edges} {
            lappend text [join [list \
                "These refits were run while [string toupper $kit] still took the additive law, so their law rows and" \
                "the second pool are of the additive law's terms. The propagated law has not been refitted at" \
                "other seeds yet (make refit), and its intervals are checked only by the residuals above."]] ""
        }
    }
    if {$found == 0} {
        lappend text "The refits at other seeds (make refit) have not been run yet." ""
    }

    lappend text "Where the area law holds" "------------------------" "" [join {
        "The thesis's single coefficient predicts a device only where its mismatch is a plain area term. For every"
        "coefficient and temperature the table gives the smallest geometry of the fit's own set (all five groups)"
        "at which the plain area law, sigma = A/sqrt(W L), predicts the Monte Carlo within 15 percent, and so does"
        "every geometry of the set at least as wide and as long. Of two such geometries of equal area the narrower"
        "is given, and the count is the geometries inside that range out of the set. Outside it, the kit's law of"
        "the section above should be used. The range is read at the sizes that the set holds, so between them it"
        "is an interpolation, and nothing beyond them was simulated. A geometry outside the range can still lie"
        "within 15 percent. The error of every geometry is in the sigma tables (area_law_dvt_pct and"
        "area_law_dbeta_pct of KIT_sigmas.csv, area_law_dic_pct of KIT_bipolar_sigmas.csv)."
    }] ""
    foreach kit $kits {
        set rows {}
        set coefficients [lindex [dict get $tables $kit] 0]
        foreach row [select $coefficients temperature_c 25] {
            if {[dict get $row value] eq "not modelled"} {
                continue
            }
            set cells [list [dict get $row device] [dict get $row coefficient]]
            foreach temperature [values $coefficients temperature_c] {
                set matches [select $coefficients device [dict get $row device] \
                    coefficient [dict get $row coefficient] temperature_c $temperature]
                lappend cells [range_cell [lindex $matches 0]]
            }
            lappend rows $cells
        }
        set temperatures [values $coefficients temperature_c]
        lappend text "[string toupper $kit]:" "" [table [concat {24 10} [lrepeat [llength $temperatures] 16]] \
            [concat {Device Coefficient} [lmap temperature $temperatures {format "%s C" $temperature}]] $rows] ""
    }
    return $text
}

# The validity range of one table row, as "2 x 2 um (7 of 19)"
proc asaro::report::range_cell {row} {
    set inside "([dict get $row valid_inside] of [dict get $row valid_count])"
    if {[dict exists $row valid_k]} {
        if {[dict get $row valid_k] eq "none"} {
            return "none $inside"
        }
        return "k = [dict get $row valid_k] $inside"
    }
    if {[dict get $row valid_w_um] eq "none"} {
        return "none $inside"
    }
    return "[dict get $row valid_w_um] x [dict get $row valid_l_um] um $inside"
}

# A table of one cell a coefficient and geometry of the given groups; the cell
# script sees the table row as row and the geometry's label as label
proc asaro::report::geometry_table {coefficients groups cell} {
    set labels {}
    foreach group $groups {
        lappend labels {*}[lmap geometry [dict get $asaro::fit::groups $group] {asaro::fit::label $geometry}]
    }
    set rows {}
    foreach row $coefficients {
        set cells [list [dict get $row device] [dict get $row coefficient]]
        foreach label $labels {
            lappend cells [eval $cell]
        }
        lappend rows $cells
    }
    set widths [concat {24 10} [lrepeat [llength $labels] [expr {66 / [llength $labels]}]]]
    return [table $widths [concat {Device Coefficient} [lmap label $labels {string map {x " x "} $label}]] $rows]
}

# Plain sentences on what the tables show at 25 C, with their figures
proc asaro::report::findings {tables kits} {
    set paragraphs {}
    set missing {}
    set fitted {}
    foreach kit $kits {
        foreach row [select [lindex [dict get $tables $kit] 0] temperature_c 25] {
            if {[dict get $row value] eq "not modelled"} {
                lappend missing "[dict get $row coefficient] of [dict get $row device]"
            } else {
                lappend fitted $row
            }
        }
    }

    if {[llength $missing] > 0} {
        lappend paragraphs [join [list \
            "The scan found no statistical term behind [series $missing], so the tables read \"not modelled\" there." \
            "The pair decks still show a small spread of dbeta/beta on those devices. It can only come from the" \
            "threshold term, the one statistical term they have, through the model's mobility, so the fit does not" \
            "report it as a current-factor coefficient."]]
    }

    set ratios {}
    set propagated {}
    foreach row $fitted {
        if {[dict get $row law] eq "propagated" && [dict get $row law_ratio_to_kit] ne ""} {
            lappend propagated [format "%.3f for %s of %s" [dict get $row law_ratio_to_kit] \
                [dict get $row coefficient] [dict get $row device]]
        }
        if {[dict get $row ratio_to_kit] ne ""} {
            lappend ratios [format "%.3f for %s of %s" [dict get $row ratio_to_kit] \
                [dict get $row coefficient] [dict get $row device]]
        }
    }
    if {[llength $ratios] > 0} {
        lappend paragraphs [join [list \
            "Where the kit's term is a plain area law, the fitted coefficient over the square root of 2 times the kit's" \
            "constant is [series $ratios]. A ratio near 1/sqrt(2) would mean that mismatch acted on one device of" \
            "each pair only."]]
    }
    if {[llength $propagated] > 0} {
        lappend paragraphs [join [list \
            "The current factor of SG13G2 comes out above its factuo constant, because the kit also draws W and L" \
            "per instance, and those draws do not shrink with area. The same draws make the current factor fit the" \
            "3 x 10 um study point worse than the fit geometries, whose aspect ratios lie between 1 and 2. The" \
            "propagated law takes the draws through the measured sensitivities, and its area term over the square" \
            "root of 2 times the kit's constant is [series $propagated]."]]
    }

    set smallest {}
    foreach row $fitted {
        lappend smallest [format "%s%% for %s of %s" [percent [dict get $row residual_0.5x0.5_pct]] \
            [dict get $row coefficient] [dict get $row device]]
    }
    lappend paragraphs [join [list \
        "The residual at the smallest square geometry, 0.5 x 0.5 um, is [series $smallest]. The SKY130 nfet model" \
        "multiplies its threshold term by factors in 1/W, 1/L and 1/(W L), which double it at 0.5 x 0.5 um and" \
        "take it to 0.98 of the plain law at 16 x 8 um. That is why the nfet has no plain constant to compare" \
        "with and why its small geometries lie far above the line. The thesis also reports its smallest device apart" \
        "(section 2.3.2), but its departure there is put down to gradient offsets between the test devices, which a" \
        "simulation of the kit's models does not have."]]
    return $paragraphs
}

proc asaro::report::multiplicities {sigmas group} {
    set found {}
    foreach row [select $sigmas group $group temperature_c 25] {
        set label [dict get $row geometry]
        if {$label ni $found} {
            lappend found $label
        }
    }
    return [join [lmap label $found {string map {k "k = " nx "Nx = "} $label}] ", "]
}

# The bipolar part of the report: method, scan, A-factor at 25 C, ideal region and
# Nx study. runs holds the command of each kit's tables, for the figures.
proc asaro::report::bipolar_section {bipolar kits doc {runs {}}} {
    set text [list "Bipolar A-factor" "----------------" ""]
    set all_sigmas {}
    foreach kit $kits {
        lappend all_sigmas {*}[lindex [dict get $bipolar $kit] 1]
    }
    lappend text [join {
        "Each side of a bipolar pair is k instances of one device in parallel, repeated in the netlist rather than"
        "given a multiplier. The base and the collector are joined through a 0 V source, so VCB = 0 and the source"
        "carries the collector current. One DC sweep of VBE from 0.4 to 1.0 V in 10 mV steps measures every pair,"
        "and dIc/Ic = (Ic1 - Ic2)/Ic1 (the thesis, equation 13) is taken at a fixed VBE of each device, which must"
        "lie in the ideal region of every sweep. The A-factor is the slope of sigma(dIc/Ic) against 1/sqrt(A),"
        "A being the emitter area of the k devices of one side (equation 14), with the same weighted fit through"
        "the origin as the MOS coefficients. A deck holds at most 6400 instances, so k = 16 and above run as"
        "several decks, each with a seed of its own."
    }] ""
    lappend text [table {14 40 46} {Group Multiplicity Use} [list \
        [list fit [multiplicities $all_sigmas fit] "the regression"] \
        [list held-out [multiplicities $all_sigmas heldout] \
            "prediction error (predicted less measured, over measured), accepted within 15 percent"] \
        [list reported [multiplicities $all_sigmas reported] "residual of the smallest pair"] \
        [list study [multiplicities $all_sigmas study] "one npn13G2 a side at each Nx"]]] ""

    # Scan
    set rows {}
    set missing {}
    set unfitted {}
    foreach kit $kits {
        foreach row [lindex [dict get $bipolar $kit] 3] {
            set spread [dict get $row spread_pct]
            lappend rows [list [string toupper $kit] [dict get $row device] [dict get $row fitted] \
                [dict get $row bipolar] [expr {$spread eq "" ? "" : [format %.3g $spread]}] \
                [dict get $row terms]]
            if {[dict get $row bipolar] eq "not modelled"} {
                lappend missing [dict get $row device]
            } elseif {[dict get $row fitted] eq "no"} {
                lappend unfitted [dict get $row device]
            }
        }
    }
    lappend text [join {
        "The model scan reads the bipolar mismatch section of each kit (SKY130's tt_mm, SG13G2's hbt_typ_mismatch)"
        "and follows every statistical call to the parameter it feeds, on the instance line or in a .model card"
        "inside the device's subckt. The spread is the one-sigma change of the fed parameter over its nominal value,"
        "for one device."
    }] "" [table {10 32 8 14 10 26} {Kit Device Fitted "Bipolar term" "Spread (%)" "Parameter < parameter chain"} $rows] ""
    set sentences {}
    if {[llength $missing] > 0} {
        lappend sentences "[series $missing] [expr {[llength $missing] > 1 ? "have" : "has"}] no statistical\
            term, so [expr {[llength $missing] > 1 ? "they read" : "it reads"}] \"not modelled\" and no deck is run."
    }
    if {[llength $unfitted] > 0} {
        lappend sentences "[series $unfitted] carry the same kind of term as npn13G2 but are scanned only, not\
            simulated."
    }
    if {[llength $sentences] > 0} {
        lappend text [join $sentences] ""
    }

    # A-factor at 25 C
    set rows {}
    foreach kit $kits {
        foreach row [select [lindex [dict get $bipolar $kit] 0] temperature_c 25] {
            lappend rows [list [dict get $row device] [bounded $row] [dict get $row vbe_v] \
                [optional $row kit_pair_constant %.3f] [optional $row ratio_to_kit %.3f] \
                [percent [dict get $row heldout_k6_pct]] [percent [dict get $row heldout_k24_pct]] \
                [percent [dict get $row smallest_residual_pct]]]
        }
    }
    lappend text [join {
        "The A-factor of every fitted device at 25 C with its 95 percent interval, the kit's spread of one device"
        "times the square root of its emitter area and of 2 (Kit x sqrt(2)), the held-out errors and the residual"
        "of k = 1:"
    }] "" [table {28 19 7 10 7 10 10 9} \
        {Device "A_dIc (%um)" "VBE (V)" "Kit x sqrt(2)" Ratio "k = 6 (%)" "k = 24 (%)" "k = 1 (%)"} $rows] ""

    # Where the area law holds, over the multiplicities only
    set rows {}
    set temperatures {}
    foreach kit $kits {
        set coefficients [lindex [dict get $bipolar $kit] 0]
        set temperatures [values $coefficients temperature_c]
        foreach row [select $coefficients temperature_c 25] {
            if {[dict get $row value] eq "not modelled"} {
                continue
            }
            set cells [list [dict get $row device]]
            foreach temperature $temperatures {
                lappend cells [range_cell [lindex [select $coefficients device [dict get $row device] \
                    temperature_c $temperature] 0]]
            }
            lappend rows $cells
        }
    }
    lappend text [join {
        "The smallest multiplicity at which the plain area law predicts within 15 percent, with every larger one"
        "(the section on the MOS devices explains the reading), counted over the multiplicities without the Nx"
        "study:"
    }] "" [table [concat {32} [lrepeat [llength $temperatures] 17]] \
        [concat {Device} [lmap temperature $temperatures {format "%s C" $temperature}]] $rows] ""
    foreach kit $kits {
        lassign [dict get $bipolar $kit] coefficients sigmas
        set name matching/${kit}_a_dic.svg
        if {[plot $kit $coefficients $sigmas sigma_dic_pct {A_dIc dIc/Ic %} [file join $doc $name] \
                {{1/sqrt(A) (1/um)} 0:* {bottom right}}]} {
            lappend text ".. figure:: $name" "" [join [list \
                "   Sigma of dIc/Ic against 1/sqrt(A) on [string toupper $kit] at 25 C, with the fitted lines." \
                "Filled circles are the fit multiplicities, open circles the held-out ones, squares k = 1 and" \
                "triangles the Nx study.[made_by $runs $kit bipolar_sigmas]"]] ""
        }
    }

    lappend text {*}[region_section $bipolar $kits $doc $runs]
    lappend text {*}[nx_section $bipolar $kits $doc]
    return $text
}

proc asaro::report::region_section {bipolar kits doc {runs {}}} {
    set text [list "Ideal region" "^^^^^^^^^^^^" ""]
    lappend text [join {
        "The thesis extracts dIc/Ic where it stays flat with VBE (figure 10), below the bias at which high-current"
        "effects and series resistance set in. We call a sweep point ideal when the local ideality factor of the"
        "mean collector current, n = dVBE/(kT/q d ln Ic), lies within 2 percent of its least value in the sweep, and"
        "sigma(dIc/Ic) within 2 percent of its value at that least point. The ideal region is the run of ideal points"
        "around the least one. Every deck of the fit has its region taken, and a fixed VBE outside any of them"
        "stops the fit. The table gives the region of k = 4 at each temperature, and the plot the sweep itself."
    }] ""
    set rows {}
    set temperatures {}
    foreach kit $kits {
        lassign [dict get $bipolar $kit] coefficients sigmas
        foreach device [values $sigmas device] {
            set cells [list $device]
            foreach row [select $sigmas device $device geometry k4] {
                set temperature [dict get $row temperature_c]
                if {$temperature ni $temperatures} {
                    lappend temperatures $temperature
                }
                lappend cells [format "%.2f to %.2f (n = %.3f)" [dict get $row region_low_v] \
                    [dict get $row region_high_v] [dict get $row ideality]]
            }
            set vbe [dict get [lindex [select $sigmas device $device] 0] vbe_v]
            lappend rows [linsert $cells 1 $vbe]
        }
    }
    set header [list Device "VBE (V)" {*}[lmap temperature $temperatures {format "%s C (V)" $temperature}]]
    set widths [list 30 8 {*}[lrepeat [llength $temperatures] [expr {62 / max(1, [llength $temperatures])}]]]
    lappend text [table $widths $header $rows] ""

    # Devices whose spread stays flat over the whole sweep, as figure 10 does not
    set flat {}
    set widest 0.0
    foreach kit $kits {
        set sweeps [lindex [dict get $bipolar $kit] 2]
        foreach device [values $sweeps device] {
            set rows [select $sweeps device $device]
            set values [lmap row $rows {dict get $row sigma_dic_pct}]
            set low [tcl::mathfunc::min {*}$values]
            set high [tcl::mathfunc::max {*}$values]
            set swing [expr {100.0 * ($high - $low) / $low}]
            if {$swing < 2.0} {
                lappend flat $device
                set widest [expr {max($widest, $swing)}]
            }
        }
    }
    if {[llength $flat] > 0} {
        lappend text [join [list \
            "The spread of [series $flat] moves by [format %.1f $widest] percent at most over the whole sweep" \
            "from 0.4 to 1.0 V at every temperature, with no rise at high current as in figure 10, because the" \
            "kit draws only an area factor, which scales the series resistances with the currents. Its region is" \
            "bounded by the ideality factor alone."]] ""
    }

    foreach kit $kits {
        set sweeps [lindex [dict get $bipolar $kit] 2]
        set name matching/${kit}_region.svg
        set fixed {}
        foreach row [lindex [dict get $bipolar $kit] 1] {
            dict set fixed [dict get $row device] [dict get $row vbe_v]
        }
        if {[sweep_plot $sweeps $fixed [file join $doc $name]]} {
            lappend text ".. figure:: $name" "" [join [list \
                "   sigma(dIc/Ic) at k = 4 over its value at the fixed VBE, against VBE on [string toupper $kit]," \
                "at the lowest (solid) and highest (dashed) temperature of the fit. Each curve reads 1 at the" \
                "fixed VBE of its device.[made_by $runs $kit bipolar_sweeps]"]] ""
        }
    }
    return $text
}

# sigma(dIc/Ic) over its value at the fixed VBE against VBE, at the lowest and
# highest temperature of each device
proc asaro::report::sweep_plot {sweeps fixed path} {
    variable colours
    if {[llength $sweeps] == 0} {
        return 0
    }
    set temperatures [values $sweeps temperature_c]
    set ends [lsort -real -unique [list [lindex $temperatures 0] [lindex $temperatures end]]]
    set devices [values $sweeps device]
    set data [data_file $path]
    set channel [open $data w]
    set plots {}
    set index 0
    set colour 0
    foreach device $devices {
        foreach temperature $ends {
            set rows [select $sweeps device $device temperature_c $temperature]
            set reference ""
            foreach row $rows {
                if {[dict get $row vbe_v] == [dict get $fixed $device]} {
                    set reference [dict get $row sigma_dic_pct]
                }
            }
            if {$reference eq ""} {
                error "the sweep of $device at $temperature C has no point at its fixed VBE"
            }
            foreach row $rows {
                puts $channel "[dict get $row vbe_v] [expr {[dict get $row sigma_dic_pct] / $reference}]"
            }
            puts $channel "\n"
            set dash [expr {$temperature == [lindex $ends 0] ? 1 : 2}]
            lappend plots "'$data' index $index using 1:2 with lines dt $dash lw 1.5\
                lc rgb '[lindex $colours [expr {$colour % [llength $colours]}]]' title '$device, $temperature C'"
            incr index
        }
        incr colour
    }
    close $channel
    set script [list \
        "set terminal [terminal $path] size 760,600 font 'sans,11'" \
        "set output '$path'" \
        "set termoption noenhanced" \
        "set key below" \
        "set xlabel 'VBE (V)'" \
        "set ylabel 'sigma(dIc/Ic) over its value at the fixed VBE'" \
        "set yrange \[0.8:1.2\]" \
        "set grid" \
        "plot [join $plots {, }]"]
    gnuplot $script $path $data
    return 1
}

proc asaro::report::nx_section {bipolar kits doc} {
    set text {}
    foreach kit $kits {
        lassign [dict get $bipolar $kit] coefficients sigmas
        set study [select $sigmas group study]
        if {[llength $study] == 0} {
            continue
        }
        foreach device [values $study device] {
            lappend text "Nx of $device" [string repeat ^ [string length "Nx of $device"]] ""
            set temperatures [values $study temperature_c]
            set fit [lindex [select $coefficients device $device temperature_c 25] 0]
            set coefficient [dict get $fit value]
            set rows {}
            set first ""
            set last ""
            foreach row [select $study device $device temperature_c 25] {
                set area [dict get $row emitter_um2]
                set cells [list [string range [dict get $row geometry] 2 end] [format %.3f $area] \
                    [format %.3f [expr {$coefficient / sqrt($area)}]]]
                foreach temperature $temperatures {
                    set found [select $study device $device temperature_c $temperature \
                        geometry [dict get $row geometry]]
                    lappend cells [format %.3f [dict get [lindex $found 0] sigma_dic_pct]]
                }
                lappend rows $cells
                if {$first eq ""} {
                    set first [list [lindex $cells 0] [lindex $cells 3]]
                }
                set last [list [lindex $cells 0] [lindex $cells 3]]
            }
            set unit [dict get [lindex [select $study device $device geometry nx1] 0] emitter_um2]
            lappend text [format [join {
                "One %s a side at each Nx, with k = 1, beside the multiplicity fit. The area law column is the"
                "fitted A-factor at 25 C over the square root of the emitter area that Nx draws, Nx x %s um2."
            }] $device $unit] ""
            set header [list Nx "Area (um2)" "Area law (%)" {*}[lmap temperature $temperatures {
                format "%s C (%%)" $temperature}]]
            lappend text [table [list 8 12 14 {*}[lrepeat [llength $temperatures] 12]] $header $rows] ""
            lassign $first nx1 sigma1
            lassign $last nx2 sigma2
            set change [expr {100.0 * ($sigma2 - $sigma1) / $sigma1}]
            set law [expr {100.0 * (sqrt(double($nx1) / $nx2) - 1)}]
            set verdict [expr {abs($change) < abs($law) / 4.0 ? "does not scale" : "scales"}]
            set spread [dict get [lindex [select [lindex [dict get $bipolar $kit] 3] device $device] 0] spread_pct]
            lappend text [format [join {
                "From Nx = %s to Nx = %s the spread changes by %s percent at 25 C, where the area law"
                "asks for %s percent. The kit's mismatch %s with Nx. Its one term draws the area factor of the"
                "whole device with the same %s percent whatever Nx is, so a wider emitter matches no better in"
                "simulation. Only repeated instances, as in the multiplicity fit, average the draws."
            }] $nx1 $nx2 [percent $change] [percent $law] $verdict [format %g $spread]] ""
        }
    }
    return $text
}

# Plots and sentences on the coefficients against temperature, beside the
# thesis; commands are the runs that wrote the bipolar tables, for the figure
proc asaro::report::temperature_section {tables bipolar kits doc {commands {}}} {
    set text {}
    set changes {}
    set series {}
    foreach kit $kits {
        set coefficients [concat [lindex [dict get $tables $kit] 0] [lindex [dict get $bipolar $kit] 0]]
        foreach row $coefficients {
            if {[dict get $row value] eq "not modelled"} {
                continue
            }
            set key [list [dict get $row device] [dict get $row coefficient]]
            dict lappend series $key [list [dict get $row temperature_c] [dict get $row value]]
        }
    }
    dict for {key points} $series {
        set points [lsort -real -index 0 $points]
        lassign [lindex $points 0] low first
        lassign [lindex $points end] high last
        lappend changes [list [expr {100.0 * ($last - $first) / $first}] {*}$key]
    }
    if {[llength $changes] == 0} {
        return {}
    }

    set steady {}
    set moving {}
    set pnp 1
    foreach change $changes {
        lassign $change percent device coefficient
        if {abs($percent) < 2.0} {
            lappend steady $change
        } else {
            lappend moving [format "%s of %s (%s percent)" $coefficient $device [percent $percent]]
            set pnp [expr {$pnp && [string match sky130_fd_pr__pnp_* $device]}]
        }
    }
    set largest 0.0
    foreach change $steady {
        set largest [expr {max($largest, abs([lindex $change 0]))}]
    }
    lappend text [format [join {
        "%d of the %d fitted coefficients change by less than 2 percent from %s to %s C (at most %.1f percent)."
    }] [llength $steady] [llength $changes] $low $high $largest]
    if {[llength $moving] > 0} {
        lappend text "[expr {[llength $moving] > 1 ? "The others are" : "The other is"}] [series $moving]."
    }
    if {[llength $moving] > 0 && $pnp} {
        lappend text [join {
            "SKY130's pnp models multiply the temperature exponent xti of the saturation"
            "current by the same draw (1 + mm_is) as the saturation current itself, so the drawn difference of two"
            "devices grows as the temperature rises above the model's reference of 30 C, most on the 3.4 x 3.4 um"
            "device, whose xti is 5.0 against 1.1 on the 0.68 x 0.68 um one."
        }]
    }
    lappend text ""

    lappend text [join {
        "The thesis measures an A-factor of about 4 %um on its SiGe HBTs at room temperature (section 2.3.2,"
        "figure 12), and in chapter 4 (section 4.3, figure 24) the standard deviation of the collector current"
        "variation of its 0.4 x 10 um device falls as the temperature rises from 25 to 100 C, so that matching"
        "improves when hot. We have no tabulated points of figure 24, so the comparison below is of direction and"
        "of the room-temperature value only."
    }] ""

    set npn {}
    if {[dict exists $bipolar sg13g2]} {
        set npn [select [lindex [dict get $bipolar sg13g2] 0] device npn13G2]
    }
    if {[llength $npn] > 0} {
        set cold [lindex [select $npn temperature_c 25] 0]
        set hot [lindex [lsort -real -index 1 [lmap row $npn {list $row [dict get $row temperature_c]}]] end 0]
        set value [dict get $cold value]
        set change [expr {100.0 * ([dict get $hot value] - $value) / $value}]
        set change [expr {abs($change) < 0.05 ? "by less than 0.1 percent" : "by [percent $change] percent"}]
        lappend text [format [join {
            "The SG13G2 npn13G2 gives %.2f %%um at 25 C, %.0f percent of the thesis's figure, which agrees in size."
            "Its A-factor changes %s up to %s C, so the model does not show the fall of figure 24."
            "The kit draws only the area factor of the device, and area scales every current of the VBIC model"
            "alike, so dIc/Ic is the drawn area ratio at every bias and temperature. The MOS coefficients of both"
            "kits, whose terms do not depend on temperature, and the SKY130 npn devices, whose one term scales the"
            "saturation current alone, stay as flat."
            "Where the thesis and the kit differ, a design that relies on matching improving when hot is not"
            "checked by a Monte Carlo run on these models."
        }] $value [expr {100.0 * $value / 4.0}] $change [dict get $hot temperature_c]] ""
    }

    set name matching/a_dic_temperature.svg
    if {[temperature_plot $bipolar $kits [file join $doc $name]]} {
        set runs [expr {[llength $commands] ? " From the runs [series [lmap command $commands {
            format ``%s`` $command}]]." : ""}]
        lappend text ".. figure:: $name" "" [join [list \
            "   The A-factor of every fitted bipolar device against temperature, with the thesis's figure of about" \
            "4 %um at room temperature marked.$runs"]] ""
    }
    return $text
}

proc asaro::report::temperature_plot {bipolar kits path} {
    variable colours
    set data [data_file $path]
    set channel [open $data w]
    set plots {}
    set index 0
    foreach kit $kits {
        set rows [lindex [dict get $bipolar $kit] 0]
        foreach device [values $rows device] {
            set points [select $rows device $device]
            if {[dict get [lindex $points 0] value] eq "not modelled"} {
                continue
            }
            foreach row [lsort -real -index 1 [lmap row $points {list $row [dict get $row temperature_c]}]] {
                set row [lindex $row 0]
                puts $channel "[dict get $row temperature_c] [dict get $row value]"
            }
            puts $channel "\n"
            lappend plots "'$data' index $index using 1:2 with linespoints pt 7\
                lc rgb '[lindex $colours [expr {$index % [llength $colours]}]]' title '$device'"
            incr index
        }
    }
    close $channel
    if {$index == 0} {
        file delete $data
        return 0
    }
    lappend plots "'-' using 1:2 with points pt 6 ps 2 lc rgb 'black' title 'thesis, room temperature'"
    set script [list \
        "set terminal [terminal $path] size 640,420 font 'sans,11'" \
        "set output '$path'" \
        "set termoption noenhanced" \
        "set key top left" \
        "set xlabel 'Temperature (C)'" \
        "set ylabel 'A-factor of dIc/Ic (%um)'" \
        "set xrange \[15:110\]" \
        "set yrange \[0.2:30\]" \
        "set ytics (0.25, 0.5, 1, 2, 4, 8, 16)" \
        "set logscale y" \
        "set grid" \
        "plot [join $plots {, }]" \
        "25 4" "e"]
    gnuplot $script $path $data
    return 1
}
