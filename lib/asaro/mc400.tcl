# The 400-sample Monte Carlo of the offset bench and its checks. signoff sim runs
# the offset rows at the five Monte Carlo corners on the extracted layout and at tt
# on the schematic, and we read the vos_mv of every sample from its run log. The
# table carries the checksum of the sizes it ran on, so a run on other sizes is
# refused wherever it is read.

package require sha256
package require json
package require csv

namespace eval asaro::mc400 {
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable columns {view corner samples samples_failed mean_mv sigma_mv}

    # Figures of other benches over the same samples at one corner, each with the
    # sense of its worst. On SG13G2 the output-high level and the rising delay at
    # ff and 125 C, where the leakage of MN4 pulls against ML.
    variable hot_checks {
        sg13g2 {corner ff_hot figures {{supply vout_high_v min} {delay tpd_rise max}}}
    }
    variable hot_columns {bench figure at samples samples_failed worst worst_seed mean}
}

proc asaro::mc400::checksum {path} {
    if {![file readable $path]} {
        error "cannot read the sizes $path"
    }
    return [sha2::sha256 -hex -filename $path]
}

# Every view and corner of the table, as {view corner} pairs
proc asaro::mc400::wanted {} {
    variable corners
    set pairs [lmap corner $corners {list extracted $corner}]
    lappend pairs {schematic tt}
    return $pairs
}

# signoff numbers the samples of seed S from S * 10000 + 1, as its own run does
# from 1 with seed 0.
proc asaro::mc400::seeds {seed samples} {
    set base [expr {abs($seed) % 100000 * 10000}]
    set seeds {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        lappend seeds [expr {$base + $sample}]
    }
    return $seeds
}

# string is double also takes nan, inf and hexadecimal, so a decimal pattern decides
proc asaro::mc400::number {text} {
    regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text
}

# Running

# One signoff sim. Exit 1 means a row missed its limit or some runs failed, which
# the per-sample count below handles, so only exit 2 and worse stop the run.
proc asaro::mc400::simulate {arguments log} {
    set command [list signoff sim {*}$arguments]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "[join $command]: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status > 1} {
        error "[join $command] ended with status $status: [lindex [split $output \n] end]"
    }
    return [split $output \n]
}

# The vos_mv of each sample, with "" where its run printed no number
proc asaro::mc400::sample_values {out corner seeds} {
    set values {}
    foreach seed $seeds {
        set log [file join $out spec offset ${corner}_sample_$seed run.log]
        set found {}
        if {[file readable $log]} {
            set found [regexp -all -inline -line {^vos_mv\s*=\s*(\S+)\s*$} [asaro::ngspice::read_text $log "cannot read $log"]]
        }
        if {[llength $found] > 2} {
            error "$log prints vos_mv [expr {[llength $found] / 2}] times"
        }
        set value [lindex $found 1]
        lappend values [expr {[number $value] ? $value : ""}]
    }
    return $values
}

# Mean and sigma of the values that exist, and the count of those that do not
proc asaro::mc400::statistics {values} {
    set numbers [lsearch -all -inline -not -exact $values ""]
    set count [llength $numbers]
    if {$count < 2} {
        error "only $count of [llength $values] samples gave a value"
    }
    set sum 0.0
    foreach value $numbers {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $numbers {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    dict create samples [llength $values] samples_failed [expr {[llength $values] - $count}] \
        mean_mv [format %.4f $mean] sigma_mv [format %.4f $sigma]
}

# The rows of one view from its sim folder. signoff's own count of failed runs
# must not exceed ours, because a run that it voided may still have printed a value.
proc asaro::mc400::view_rows {view out corners seeds printed} {
    set rows {}
    foreach corner $corners {
        set row [statistics [sample_values $out $corner $seeds]]
        set voided 0
        foreach line $printed {
            regexp "^offset $corner mismatch: (\\d+) of \\d+ runs failed" $line -> voided
        }
        if {$voided > [dict get $row samples_failed]} {
            error "signoff voided $voided runs at $corner on the $view view,\
                but only [dict get $row samples_failed] logs lack vos_mv: see [file join $out spec offset]"
        }
        lappend rows [dict merge [dict create view $view corner $corner] $row]
    }
    return $rows
}

# The views must be the ones that the sizes give now, so the schematic and the
# offset deck are compared with those that make rebuilt-views wrote.
proc asaro::mc400::check_views {root kit} {
    set design [file join $root designs threshold_comparator $kit]
    set built [file join $root build $kit views]
    foreach name {threshold_comparator.sch benches/offset.sp} {
        set texts [lmap path [list [file join $design $name] [file join $built $name]] {
            asaro::ngspice::read_text $path "cannot read $path: run make views rebuilt-views first"
        }]
        if {[lindex $texts 0] ne [lindex $texts 1]} {
            error "the committed $name differs from the one the sizes give now: run make views"
        }
    }
}

# Both views at every corner. Returns the table with its header lines.
proc asaro::mc400::run {root kit samples seed jobs made_by} {
    variable corners
    set config signoff/threshold_comparator_$kit.toml
    set sizes designs/threshold_comparator/$kit/sizes.tcl
    set before [checksum [file join $root $sizes]]
    check_views $root $kit
    set folder build/mc400/$kit
    file mkdir [file join $root $folder]
    set common [list $config offset --samples $samples --seed $seed]
    if {$jobs ne ""} {
        lappend common -j $jobs
    }

    set commands {}
    set rows {}
    set here [pwd]
    cd $root
    try {
        foreach {view extra} [list extracted [list --corner [join $corners ,]] schematic {--corner tt --schematic}] {
            set out $folder/$view
            set arguments [concat $common $extra [list --out $out]]
            lappend commands [join [list signoff sim {*}$arguments]]
            set printed [simulate $arguments $folder/$view.log]
            set view_corners [expr {$view eq "extracted" ? $corners : "tt"}]
            lappend rows {*}[view_rows $view $out $view_corners [seeds $seed $samples] $printed]
        }
    } finally {
        cd $here
    }

    if {[checksum [file join $root $sizes]] ne $before} {
        error "$sizes changed while the Monte Carlo ran"
    }
    set first [lindex [seeds $seed $samples] 0]
    set last [lindex [seeds $seed $samples] end]
    dict create made_by $made_by signoff $commands seed "$seed, so the samples are numbered $first to $last" \
        sizes $sizes sha256 $before rows $rows
}

# A table with its '# key: value' lines; extra holds keys after the seed
proc asaro::mc400::write_table {path table extra columns} {
    set lines [list "# made by: [dict get $table made_by]"]
    foreach command [dict get $table signoff] {
        lappend lines "# signoff: $command"
    }
    lappend lines "# seed: [dict get $table seed]"
    foreach key $extra {
        lappend lines "# $key: [dict get $table $key]"
    }
    lappend lines "# sizes: [dict get $table sizes] sha256 [dict get $table sha256]" [join $columns ,]
    foreach row [dict get $table rows] {
        lappend lines [join [lmap column $columns {dict get $row $column}] ,]
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc asaro::mc400::write {path table} {
    variable columns
    write_table $path $table {} $columns
}

# Reading

# The table of a run on the sizes that SIZES_PATH holds now. Returns a dict with
# made_by, seed, sizes, sha256 and rows, the rows as a dict of view and corner.
# The '# key: value' lines of a table, which must hold keys, and its rows as
# {number line fields}, each with one field a column. Returns {header body sizes sha256}.
proc asaro::mc400::read_lines {path keys columns what} {
    if {![file readable $path]} {
        error "cannot read $path: run make mc400 first" {} [list ASARO MC400 MISSING $path]
    }
    set header {}
    set body {}
    set number 0
    foreach line [split [string trim [asaro::ngspice::read_text $path "cannot read $path"]] \n] {
        incr number
        if {[llength $body] == 0 && [regexp {^# ([a-z ]+): (.+)$} $line -> key value]} {
            dict lappend header $key $value
        } elseif {[string match #* $line]} {
            error "line $number of $path is a comment, but not a '# key: value' line ahead of the header"
        } else {
            lappend body [list $number $line]
        }
    }
    foreach key $keys {
        if {![dict exists $header $key]} {
            error "$path is not $what: it has no '# $key:' line"
        }
    }
    if {![regexp {^(\S+) sha256 ([0-9a-f]{64})$} [lindex [dict get $header sizes] 0] -> sizes sha256]} {
        error "$path is not $what: its sizes line needs a path and a sha256"
    }
    if {[lindex $body 0 1] ne [join $columns ,]} {
        error "$path is not $what: its header must be [join $columns ,]"
    }
    set rows {}
    foreach entry [lrange $body 1 end] {
        lassign $entry number line
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "line $number of $path has [llength $fields] fields, not [llength $columns]"
        }
        lappend rows [list $number $line $fields]
    }
    return [list $header $rows $sizes $sha256]
}

# A table must come from the sizes that SIZES_PATH holds now
proc asaro::mc400::same_sizes {path sha256 sizes_path} {
    set now [checksum $sizes_path]
    if {$now ne $sha256} {
        error "$path was run on other sizes than $sizes_path holds now\
            (sha256 $sha256, now $now): run make mc400 again" {} [list ASARO MC400 SIZES $path]
    }
}

proc asaro::mc400::read {path sizes_path} {
    variable columns
    lassign [read_lines $path {{made by} signoff seed sizes} $columns "a table of make mc400"] header body sizes sha256

    set rows {}
    foreach entry $body {
        lassign $entry number line fields
        lassign $fields view corner samples failed mean sigma
        if {![string is integer -strict $samples] || $samples < 2 || ![string is integer -strict $failed]
                || $failed < 0 || $failed > $samples || ![number $mean] || ![number $sigma] || $sigma <= 0} {
            error "line $number of $path is garbled: $line"
        }
        if {[lsearch -exact [wanted] [list $view $corner]] < 0} {
            error "line $number of $path names the $view view at $corner, which make mc400 does not run"
        }
        if {[dict exists $rows $view $corner]} {
            error "$path has two rows for the $view view at $corner"
        }
        dict set rows $view $corner [dict create samples $samples samples_failed $failed \
            mean_mv $mean sigma_mv $sigma]
    }
    foreach pair [wanted] {
        if {![dict exists $rows {*}$pair]} {
            error "$path has no row for the [lindex $pair 0] view at [lindex $pair 1]"
        }
    }

    same_sizes $path $sha256 $sizes_path
    dict create made_by [lindex [dict get $header {made by}] 0] seed [lindex [dict get $header seed] 0] \
        sizes $sizes sha256 $sha256 rows $rows
}

# Checks

# Relative bound of two sigma estimates from N1 and N2 normal samples: z * sqrt(1/(2(N1-1)) + 1/(2(N2-1)))
proc asaro::mc400::sigma_bound {n1 n2 {z 3}} {
    foreach count [list $n1 $n2] {
        if {![string is integer -strict $count] || $count < 2} {
            error "a sigma needs 2 or more samples, not $count"
        }
    }
    expr {$z * sqrt(1.0 / (2 * ($n1 - 1)) + 1.0 / (2 * ($n2 - 1)))}
}

# A sigma against a reference sigma: the ratio, the bound, and whether the ratio
# is within the bound of 1
proc asaro::mc400::compare {sigma samples reference reference_samples {z 3}} {
    set bound [sigma_bound $samples $reference_samples $z]
    set ratio [expr {double($sigma) / $reference}]
    dict create ratio $ratio bound $bound holds [expr {abs($ratio - 1.0) <= $bound}]
}

# The sigma and sample count of one row. A row with failed samples is refused,
# because leaving them out would make its sigma look smaller.
proc asaro::mc400::row_sigma {table view corner} {
    set row [dict get $table rows $view $corner]
    if {[dict get $row samples_failed] > 0} {
        error "[dict get $row samples_failed] of [dict get $row samples] samples failed on the\
            $view view at $corner, so its sigma is not comparable"
    }
    list [dict get $row sigma_mv] [dict get $row samples]
}

# Extracted layout against schematic at tt
proc asaro::mc400::layout_against_schematic {table {z 3}} {
    lassign [row_sigma $table extracted tt] extracted extracted_samples
    lassign [row_sigma $table schematic tt] schematic schematic_samples
    dict merge [compare $extracted $extracted_samples $schematic $schematic_samples $z] \
        [dict create extracted_mv $extracted schematic_mv $schematic]
}

# The offset sigma of signoff run at one corner. report.json holds only the worst
# corner's figure, so the corner's own sigma is read from spec/values.csv beside
# it, whose worst must equal that figure.
proc asaro::mc400::signoff_sigma {folder {corner tt}} {
    set report [file join $folder report.json]
    set values [file join $folder spec values.csv]
    foreach path [list $report $values] {
        if {![file readable $path]} {
            error "cannot read $path: run signoff run (make test) first"
        }
    }
    if {[catch {json::json2dict [asaro::ngspice::read_text $report "cannot read $report"]} run]} {
        error "$report is not JSON: $run"
    }
    if {![dict exists $run figures spec.offset_sigma]} {
        error "$report has no figure spec.offset_sigma"
    }
    set worst [dict get $run figures spec.offset_sigma]

    set found {}
    set sigmas {}
    foreach line [lrange [split [string trim [asaro::ngspice::read_text $values "cannot read $values"]] \n] 1 end] {
        lassign [csv::split $line] row where value unit netlist
        if {$row ne "offset_sigma"} {
            continue
        }
        if {![regexp {^(\w+), sigma of (\d+) samples$} $where -> at samples] || ![number $value]
                || $netlist ne "layout"} {
            error "$values has an offset_sigma row that is not a layout sigma: $line"
        }
        lappend sigmas $value
        if {$at eq $corner} {
            lappend found [list $value $samples]
        }
    }
    if {[llength $found] != 1} {
        error "$values has [llength $found] offset_sigma rows at $corner, not 1"
    }
    if {abs([tcl::mathfunc::max {*}$sigmas] - $worst) > 1e-9 * abs($worst)} {
        error "$values is not from the run of $report: its worst offset sigma is\
            [tcl::mathfunc::max {*}$sigmas], the report's $worst"
    }
    return [lindex $found 0]
}

# Sign-off's 40-sample sigma at tt against the extracted layout's at 400 samples
proc asaro::mc400::signoff_against_mc400 {table folder {z 3}} {
    lassign [signoff_sigma $folder tt] signoff signoff_samples
    lassign [row_sigma $table extracted tt] extracted extracted_samples
    dict merge [compare $signoff $signoff_samples $extracted $extracted_samples $z] \
        [dict create signoff_mv $signoff signoff_samples $signoff_samples extracted_mv $extracted]
}

# Hot corner

proc asaro::mc400::hot_check {kit} {
    variable hot_checks
    if {![dict exists $hot_checks $kit]} {
        return ""
    }
    return [dict get $hot_checks $kit]
}

# The "at" settings of a bench's rows in the limits file, as signoff sim's --at
# values and as the folder parts that it gives each setting
proc asaro::mc400::settings {kit bench} {
    set limits [asaro::limits::for_kit $kit]
    set found ""
    foreach spec [dict get $limits specs] {
        if {[lindex [split [dict get $spec figure] .] 0] ne $bench || ![dict exists $spec at]} {
            continue
        }
        if {$found ne "" && [dict get $spec at] ne $found} {
            error "the $bench rows of $kit run at different settings, which the hot-corner run does not"
        }
        set found [dict get $spec at]
    }
    if {[dict size $found] > 1} {
        error "the $bench rows of $kit vary [join [dict keys $found] { and }], which the hot-corner run does not"
    }
    set result {}
    dict for {name values} $found {
        foreach value $values {
            lappend result [list $name $value]
        }
    }
    return $result
}

# The values of one figure in every sample's log, "" where a run printed none.
# A measure's line may carry targ and trig after the value.
proc asaro::mc400::figure_values {out bench corner setting figure seeds} {
    set part $corner
    if {$setting ne ""} {
        lassign $setting name value
        append part _${name}_$value
    }
    set values {}
    foreach seed $seeds {
        set log [file join $out spec $bench ${part}_sample_$seed run.log]
        set found {}
        if {[file readable $log]} {
            set found [regexp -all -inline -line "^$figure\\s*=\\s*(\\S+)" [asaro::ngspice::read_text $log "cannot read $log"]]
        }
        if {[llength $found] > 2} {
            error "$log prints $figure [expr {[llength $found] / 2}] times"
        }
        set value [lindex $found 1]
        lappend values [expr {[number $value] ? $value : ""}]
    }
    return $values
}

# The worst of the values that exist, the sample that gave it and their mean.
# With sense max the worst is the greatest, with min the least.
proc asaro::mc400::worst_of {values seeds sense} {
    set worst ""
    set where ""
    set sum 0.0
    set count 0
    foreach value $values seed $seeds {
        if {$value eq ""} {
            continue
        }
        if {$worst eq "" || ($sense eq "max" ? $value > $worst : $value < $worst)} {
            set worst $value
            set where $seed
        }
        set sum [expr {$sum + $value}]
        incr count
    }
    if {$count == 0} {
        error "none of [llength $values] samples gave a value"
    }
    dict create samples [llength $values] samples_failed [expr {[llength $values] - $count}] \
        worst $worst worst_seed $where mean [format %.6g [expr {$sum / $count}]]
}

# signoff's count of voided runs of one setting must not exceed the samples
# that printed no value, as for the offset
proc asaro::mc400::voided_check {printed bench corner setting row out} {
    set where $corner
    if {$setting ne ""} {
        append where " [join $setting =]"
    }
    set voided 0
    foreach line $printed {
        if {[string first "$bench $where mismatch: " $line] == 0} {
            regexp {mismatch: (\d+) of \d+ runs failed} $line -> voided
        }
    }
    if {$voided > [dict get $row samples_failed]} {
        error "signoff voided $voided runs of $bench at $where, but only [dict get $row samples_failed]\
            logs lack a value: see [file join $out spec $bench]"
    }
}

# Every hot-corner figure of a kit on the extracted layout. Returns the table
# with its header lines, or "" for a kit that has none.
proc asaro::mc400::run_hot {root kit samples seed jobs made_by} {
    set check [hot_check $kit]
    if {$check eq ""} {
        return ""
    }
    set corner [dict get $check corner]
    set config signoff/threshold_comparator_$kit.toml
    set sizes designs/threshold_comparator/$kit/sizes.tcl
    set before [checksum [file join $root $sizes]]
    set folder build/mc400/$kit
    set seeds [seeds $seed $samples]
    set commands {}
    set rows {}
    set here [pwd]
    cd $root
    try {
        foreach bench [lsort -unique [lmap figure [dict get $check figures] {lindex $figure 0}]] {
            set settings [settings $kit $bench]
            set arguments [list $config $bench --samples $samples --seed $seed --corner $corner]
            if {$jobs ne ""} {
                lappend arguments -j $jobs
            }
            if {[llength $settings] > 0} {
                set name [lindex $settings 0 0]
                lappend arguments --at $name=[join [lmap setting $settings {lindex $setting 1}] ,]
            } else {
                set settings [list ""]
            }
            set out $folder/${corner}_$bench
            lappend arguments --out $out
            lappend commands [join [list signoff sim {*}$arguments]]
            set printed [simulate $arguments $out.log]
            foreach figure [dict get $check figures] {
                lassign $figure name_bench name sense
                if {$name_bench ne $bench} {
                    continue
                }
                foreach setting $settings {
                    set row [worst_of [figure_values $out $bench $corner $setting $name $seeds] $seeds $sense]
                    voided_check $printed $bench $corner $setting $row $out
                    lappend rows [dict merge [dict create bench $bench figure $name at [join $setting =]] $row]
                }
            }
        }
    } finally {
        cd $here
    }
    if {[checksum [file join $root $sizes]] ne $before} {
        error "$sizes changed while the Monte Carlo ran"
    }
    dict create made_by $made_by signoff $commands seed "$seed, so the samples are numbered [lindex $seeds 0] to [lindex $seeds end]" \
        corner $corner sizes $sizes sha256 $before rows $rows
}

proc asaro::mc400::write_hot {path table} {
    variable hot_columns
    write_table $path $table {corner} $hot_columns
}

# The hot-corner table of a run on the sizes that SIZES_PATH holds now, as a dict
# with corner, made_by, seed and rows (each a dict of the columns)
proc asaro::mc400::read_hot {path sizes_path} {
    variable hot_columns
    lassign [read_lines $path {{made by} signoff seed corner sizes} $hot_columns \
        "a hot-corner table of make mc400"] header body sizes sha256
    set rows {}
    set seen {}
    foreach entry $body {
        lassign $entry number line fields
        set row [dict create]
        foreach column $hot_columns field $fields {
            dict set row $column $field
        }
        set samples [dict get $row samples]
        set failed [dict get $row samples_failed]
        if {![string is integer -strict $samples] || $samples < 1 || ![string is integer -strict $failed]
                || $failed < 0 || $failed > $samples || ![number [dict get $row worst]] || ![number [dict get $row mean]]} {
            error "line $number of $path is garbled: $line"
        }
        set key [list [dict get $row bench] [dict get $row figure] [dict get $row at]]
        if {$key in $seen} {
            error "$path has two rows for [join $key { }]"
        }
        lappend seen $key
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path holds no rows"
    }
    same_sizes $path $sha256 $sizes_path
    dict create corner [lindex [dict get $header corner] 0] made_by [lindex [dict get $header {made by}] 0] \
        seed [lindex [dict get $header seed] 0] rows $rows
}
