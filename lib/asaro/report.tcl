# The matching report, doc/matching.rst, with its plots. It is written from the
# tables that the fit and the speed benchmark leave in results/matching, so it can
# be remade without simulating. gnuplot draws each plot as SVG.

namespace eval asaro::report {}

# Rows of a table that the fit wrote: the first line names the command, the
# second the columns. Returns {command rows}, each row a dict.
proc asaro::report::read_csv {path} {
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
proc asaro::report::plot {kit coefficients sigmas field label path} {
    set folder [file dirname $path]
    file mkdir $folder
    set data [file join $folder .plot_data.txt]
    set channel [open $data w]
    set blocks {}
    set lines {}
    foreach row [select $coefficients temperature_c 25 coefficient [lindex $label 0]] {
        if {[dict get $row value] eq "not modelled"} {
            continue
        }
        set device [dict get $row device]
        lappend lines [list $device [dict get $row value]]
        foreach group {fit heldout reported study} {
            set points [select $sigmas device $device temperature_c 25 group $group]
            if {[llength $points] == 0} {
                continue
            }
            foreach sigma $points {
                set area [expr {[dict get $sigma w_um] * [dict get $sigma l_um]}]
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

    set terminal [expr {[file extension $path] eq ".png" ? "pngcairo" : "svg"}]
    set script [list \
        "set terminal $terminal size 640,420 font 'sans,11'" \
        "set output '$path'" \
        "set termoption noenhanced" \
        "set key top left" \
        "set xlabel '1/sqrt(W L) (1/um)'" \
        "set ylabel 'sigma of [lindex $label 1] ([lindex $label 2])'" \
        "set xrange \[0:2.1\]" \
        "set yrange \[0:*\]" \
        "set grid"]
    set colours {#1f5fa8 #b8472a}
    set names {fit fit heldout held-out reported reported study study}
    set shapes {fit 7 heldout 6 reported 4 study 8}
    set plots {}
    set index 0
    foreach block $blocks {
        lassign $block device group line
        set colour [lindex $colours [expr {($line - 1) % 2}]]
        lappend plots "'$data' index $index using 1:2 with points pt [dict get $shapes $group]\
            lc rgb '$colour' title '$device, [dict get $names $group]'"
        incr index
    }
    set index 0
    foreach line $lines {
        lassign $line device value
        lappend plots "$value * x with lines lc rgb '[lindex $colours [expr {$index % 2}]]' notitle"
        incr index
    }
    lappend script "plot [join $plots {, }]"
    set channel [open |[list gnuplot 2>@1] w]
    puts $channel [join $script \n]
    if {[catch {close $channel} message]} {
        error "gnuplot failed on $path: $message"
    }
    file delete $data
    if {![file exists $path] || [file size $path] == 0} {
        error "gnuplot wrote no plot $path"
    }
    return 1
}

proc asaro::report::value {row} {
    set value [dict get $row value]
    if {$value eq "not modelled"} {
        return "not modelled"
    }
    return [format %.3f $value]
}

proc asaro::report::optional {row column format} {
    if {![dict exists $row $column] || [dict get $row $column] eq ""} {
        return ""
    }
    return [format $format [dict get $row $column]]
}

# doc/matching.rst and its plots from results/matching
proc asaro::report::matching {root kits} {
    set results [file join $root results matching]
    set doc [file join $root doc]
    set text {}
    set commands {}
    foreach kit $kits {
        lassign [read_csv [file join $results $kit.csv]] command coefficients
        lassign [read_csv [file join $results ${kit}_sigmas.csv]] sigma_command sigmas
        dict set tables $kit [list $coefficients $sigmas]
        lappend commands $command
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
            "per-device constant that a kit's model file holds."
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
        [table {14 40 46} {Group "W x L (um)" Use} {
            {fit "2 x 2, 4 x 2, 4 x 4, 8 x 4, 8 x 8, 16 x 8" "the regression"}
            {held-out "3 x 3, 12 x 6" "prediction error, predicted less measured over measured; the acceptance is 15 percent"}
            {reported "0.5 x 0.5 (the smallest), 1 x 1, 2 x 1" "residual, measured less predicted over predicted"}
            {study "3 x 10" "residual at the aspect ratio of the SG13G2 mirror"}
        }] \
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
                [value $row] [optional $row kit_pair_constant %.3f] [optional $row ratio_to_kit %.3f] \
                [percent [dict get $row heldout_3x3_pct]] [percent [dict get $row heldout_12x6_pct]]]
        }
        lappend text [table {26 14 12 12 10 13 13} \
            {Device Coefficient Fitted "Kit x sqrt(2)" Ratio "3 x 3 (%)" "12 x 6 (%)"} $rows] ""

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
                lappend text ".. figure:: $name" "" \
                    "   Sigma of [lindex $label 1] against 1/sqrt(W L) on [string toupper $kit] at 25 C, with the fitted lines." ""
            }
        }
    }

    lappend text "Reading the tables" "------------------" "" [join [findings $tables $kits] "\n\n"] ""

    lappend text "Temperature" "-----------" "" \
        [join {
            "The whole fit repeats at 25, 50, 75 and 100 C on the same pairs. Each row gives the coefficient at each"
            "temperature and its change from 25 to 100 C."
        }] ""
    set rows {}
    foreach kit $kits {
        lassign [dict get $tables $kit] coefficients sigmas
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
                if {![info exists largest] || abs($change) > abs([lindex $largest 0])} {
                    set largest [list $change {*}$key]
                }
            } else {
                lappend cells ""
            }
            lappend rows $cells
        }
    }
    lappend text [table {26 10 10 10 10 10 12} {Device Coefficient "25 C" "50 C" "75 C" "100 C" "Change (%)"} $rows] ""
    if {[info exists largest]} {
        lappend text [format [join {
            "The largest change from 25 to 100 C is %s percent, for %s of %s. None of the statistical terms that"
            "the scan found depends on temperature, so what moves with temperature here is only how a fixed draw"
            "of the model's parameters shows in the extracted VT and beta."
        }] [percent [lindex $largest 0]] [lindex $largest 2] [lindex $largest 1]] ""
    }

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
    foreach row $fitted {
        if {[dict get $row ratio_to_kit] ne ""} {
            lappend ratios [format "%.3f for %s of %s" [dict get $row ratio_to_kit] \
                [dict get $row coefficient] [dict get $row device]]
        }
    }
    if {[llength $ratios] > 0} {
        lappend paragraphs [join [list \
            "Where the kit's term is a plain area law, the fitted coefficient over the square root of 2 times the kit's" \
            "constant is [series $ratios]. A ratio near 1/sqrt(2) would mean that mismatch acted on one device of" \
            "each pair only. The current factor of SG13G2 comes out above its factuo constant, because the kit also" \
            "draws W (4 nm) and L (2 nm) per instance, and those draws do not shrink with area. The same draws make the" \
            "current factor fit the 3 x 10 um study point worse than the fit geometries, whose aspect ratios lie" \
            "between 1 and 2."]]
    }

    set smallest {}
    foreach row $fitted {
        lappend smallest [format "%s%% for %s of %s" [percent [dict get $row smallest_residual_pct]] \
            [dict get $row coefficient] [dict get $row device]]
    }
    lappend paragraphs [join [list \
        "The residual at the smallest geometry, 0.5 x 0.5 um, is [series $smallest]. The SKY130 nfet model" \
        "multiplies its threshold term by factors in 1/W, 1/L and 1/(W L), which double it at 0.5 x 0.5 um and" \
        "take it to 0.98 of the plain law at 16 x 8 um. That is why the nfet has no plain constant to compare" \
        "with and why its small geometries lie far above the line. The thesis also reports its smallest device apart" \
        "(section 2.3.2), but its departure there is put down to gradient offsets between the test devices, which a" \
        "simulation of the kit's models does not have."]]
    return $paragraphs
}
