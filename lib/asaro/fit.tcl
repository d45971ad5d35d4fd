# Area-scaling fit of the MOS and bipolar matching coefficients. The sigmas at each
# fit size are regressed on sigma = A / sqrt(area), weighted by 1/sigma^2 and through
# the origin, and the held-out sizes measure the prediction. Each coefficient gets a
# 95 percent interval from the sampling error of its sigmas, and the plain area law
# its validity range over all the sizes. Sigmas are cached under build/fit, so a
# change to the regression reruns in seconds.

package require math::statistics
package require math::linearalgebra

namespace eval asaro::fit {
    variable build [file join [asaro::kit::root] build]

    # W and L in um of every group. The thesis's area coefficient is fitted on
    # fit alone; the kit's law on fit and edge, because at aspect ratios of 1 and
    # 2 alone its width and length terms cannot be told from the area term.
    variable groups {
        reported {{0.5 0.5} {1 1} {2 1}}
        fit      {{2 2} {4 2} {4 4} {8 4} {8 8} {16 8}}
        edge     {{0.5 2} {0.5 8} {16 0.15} {16 0.35}}
        heldout  {{3 3} {12 6} {1 4} {8 0.18} {16 3} {36 0.9} {0.6 0.16}}
        study    {{3 10}}
    }

    variable coefficients {
        threshold      {name A_VT unit {mV um} field dvt_mv scale 1000.0}
        current_factor {name A_beta unit %um field dbeta_pct scale 100.0}
    }

    # Bipolar pairs by multiplicity k, and the Nx study at k = 1 as their study group
    variable multiplicities {
        reported {1}
        fit      {2 3 4 8 16 32}
        heldout  {6 24}
    }
    variable nx_study {1 2 4 8 10}
    variable bipolar_coefficient {name A_dIc unit %um field dic_pct scale 100.0}

    # The multiplicity whose VBE sweep the report shows
    variable sweep_multiplicity 4

    # A regression whose design, its columns scaled to unit length, has a larger
    # condition number cannot tell its terms apart
    variable condition_limit 1000.0

    # Intervals are two-sided at this confidence. The residuals widen one only
    # where they exceed the sampling error at this level of the chi-square test.
    variable confidence 0.95
    variable misfit_level 0.05

    # Prediction error of the plain area law, in percent, inside its validity range
    variable validity_limit 15.0

    # The kit's law, by its form: the reason given in the report. The additive
    # form, with free width and length terms, is no kit's law any more; it is
    # fitted beside the propagated law for comparison.
    variable reasons {
        area       "the term is a plain area constant"
        factor     "the area term is multiplied by geometry factors of the model text, so its edge parts still fall with area"
        propagated "the kit draws W and L of each instance by a fixed absolute spread beside its area terms, and each draw moves VT and beta by the device's own sensitivity at its geometry"
        additive   "free width and length terms stand for the W and L draws"
    }
}

# The area law of the thesis, equation 14: sigma falls as one over the square root of the area
proc asaro::fit::law {area} {
    return [expr {1.0 / sqrt($area)}]
}

proc asaro::fit::predict {coefficient area} {
    return [expr {$coefficient * [law $area]}]
}

# Points of a fit: {area sigma}, and where counted {area sigma pairs}
proc asaro::fit::check_points {points {counted 0}} {
    # linear-model wants a degree of freedom left over
    if {[llength $points] < 3} {
        error "a fit needs at least 3 geometries, not [llength $points]"
    }
    set size [expr {$counted ? 3 : 2}]
    foreach point $points {
        if {[llength $point] != $size} {
            error "a fit point is [expr {$counted ? "an area, a sigma and its pairs" : "an area and a sigma"}],\
                not '$point'"
        }
        lassign $point area sigma pairs
        if {![string is double -strict $area] || $area <= 0 ||
            ![string is double -strict $sigma] || $sigma <= 0} {
            error "a fit point needs a positive area and sigma, not '$point'"
        }
        if {$counted} {
            sampling_error $pairs
        }
    }
}

# Relative standard error of a sigma from a count of pairs, 1/sqrt(2(N - 1))
proc asaro::fit::sampling_error {pairs} {
    if {![string is integer -strict $pairs] || $pairs < 2} {
        error "a sigma needs at least 2 pairs behind it, not '$pairs'"
    }
    return [expr {1.0 / sqrt(2.0 * ($pairs - 1))}]
}

# Quantile of the chi-square distribution, by bisection of tcllib's distribution
# function, whose own normal quantile is off in the fourth digit
proc asaro::fit::chi_square_quantile {freedom probability} {
    if {![string is integer -strict $freedom] || $freedom < 1} {
        error "a chi-square quantile needs at least one degree of freedom, not '$freedom'"
    }
    if {![string is double -strict $probability] || $probability <= 0 || $probability >= 1} {
        error "a quantile needs a probability between 0 and 1, not '$probability'"
    }
    set low 0.0
    set high [expr {$freedom + 40.0 * sqrt(2.0 * $freedom) + 40.0}]
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[math::statistics::cdf-chisquare $freedom $middle] < $probability} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# How an interval is taken from a fit whose residuals, scaled to unit sampling
# variance, sum to chi_square over freedom degrees. Where that sum passes the
# chi-square test at misfit_level, the law misses by more than sampling explains:
# the errors are scaled by chi_square/freedom and the quantile is Student's.
# Otherwise the sampling error alone sets them, with the normal quantile.
proc asaro::fit::interval_scale {chi_square freedom} {
    variable confidence
    variable misfit_level
    set scatter [expr {$chi_square / $freedom}]
    if {$chi_square > [chi_square_quantile $freedom [expr {1.0 - $misfit_level}]]} {
        return [dict create scatter $scatter scale $scatter inflated 1 \
            quantile [math::statistics::tstat $freedom [expr {1.0 - $confidence}]]]
    }
    return [dict create scatter $scatter scale 1.0 inflated 0 \
        quantile [expr {sqrt([chi_square_quantile 1 $confidence])}]]
}

# The thesis's area coefficient through the origin, with its interval. Each
# point {area sigma pairs} is weighted by the inverse of its sampling variance,
# (r sigma)^2 with r from its pairs, so 1/r is regressed on law(area)/(r sigma);
# at equal counts that is the 1/sigma^2 weighting. Returns a dict of value,
# error (the standard error of the interval), sampling (that of sampling alone),
# lower, upper, scatter (the residuals' chi-square per degree of freedom) and
# inflated (1 where the residuals set the interval).
proc asaro::fit::area_fit {points} {
    check_points $points 1
    set ys {}
    set zs {}
    foreach point $points {
        lassign $point area sigma pairs
        set r [sampling_error $pairs]
        lappend ys [expr {1.0 / $r}]
        lappend zs [expr {[law $area] / ($sigma * $r)}]
    }
    set value [lindex [math::statistics::linear-model $zs $ys 0] 1]

    set squares 0.0
    set chi_square 0.0
    foreach y $ys z $zs {
        set squares [expr {$squares + $z ** 2}]
        set chi_square [expr {$chi_square + ($y - $value * $z) ** 2}]
    }
    set how [interval_scale $chi_square [expr {[llength $points] - 1}]]
    set sampling [expr {1.0 / sqrt($squares)}]
    set standard [expr {$sampling * sqrt([dict get $how scale])}]
    set half [expr {[dict get $how quantile] * $standard}]
    return [dict create value $value error $standard sampling $sampling \
        lower [expr {$value - $half}] upper [expr {$value + $half}] \
        scatter [dict get $how scatter] inflated [dict get $how inflated]]
}

# Unweighted least-squares line with intercept, printed as a diagnostic only
proc asaro::fit::diagnostic {points} {
    check_points $points
    set xs {}
    set sigmas {}
    foreach point $points {
        lassign $point area sigma
        lappend xs [law $area]
        lappend sigmas $sigma
    }
    return [lrange [math::statistics::linear-model $xs $sigmas 1] 0 1]
}

# Weighted least squares of variances on their terms, through the origin and
# with every term held at zero or above. Each row is {variance x1 x2 ...}, and
# counts holds the pairs behind each; offsets, where given, holds a known part
# of each variance that no term carries. A variance from N pairs has the
# relative standard error s = sqrt(2/(N - 1)), so each row is divided by its
# variance times s and (1 - offset/variance)/s is regressed on the scaled
# terms. Every subset of terms is solved, and the least residual among the
# solutions with no negative term is the constrained fit; where none has, every
# term is zero. The standard errors come from the whole design, scaled as
# interval_scale says. Returns a dict of lists, one entry a term: values, errors,
# sampling (the errors of sampling alone), lower and upper (the bounds at the
# confidence), resolved (1 where the lower bound is above zero); and the
# condition number of the design, scatter and inflated.
proc asaro::fit::regress_terms {rows counts {offsets ""}} {
    variable condition_limit
    set count [llength $rows]
    set terms [expr {[llength [lindex $rows 0]] - 1}]
    if {$terms < 1} {
        error "a regression row needs a variance and at least one term, not '[lindex $rows 0]'"
    }
    if {$count < $terms + 2} {
        error "a fit of $terms terms needs at least [expr {$terms + 2}] geometries, not $count"
    }
    if {[llength $counts] != $count} {
        error "a regression of $count rows needs $count counts of pairs, not [llength $counts]"
    }
    if {$offsets eq ""} {
        set offsets [lrepeat $count 0.0]
    }
    if {[llength $offsets] != $count} {
        error "a regression of $count rows needs $count offsets, not [llength $offsets]"
    }
    set design {}
    set target {}
    foreach row $rows pairs $counts offset $offsets {
        if {![string is double -strict $offset] || $offset < 0} {
            error "a regression offset must be a number of zero or above, not '$offset'"
        }
        if {[llength $row] != $terms + 1} {
            error "a regression row needs a variance and $terms terms, not '$row'"
        }
        set variance [lindex $row 0]
        if {![string is double -strict $variance] || $variance <= 0} {
            error "a regression row needs a positive variance, not '$row'"
        }
        foreach x [lrange $row 1 end] {
            if {![string is double -strict $x] || $x < 0} {
                error "a regression row needs terms of zero or above, not '$row'"
            }
        }
        set relative [expr {2.0 * [sampling_error $pairs]}]
        lappend design [lmap x [lrange $row 1 end] {expr {double($x) / ($variance * $relative)}}]
        lappend target [expr {(1.0 - double($offset) / $variance) / $relative}]
    }

    set condition [condition $design]
    if {$condition > $condition_limit} {
        error [format "the geometries cannot separate the %d terms: the condition number is %s, over %g" \
            $terms [expr {$condition == Inf ? "infinite" : [format %.4g $condition]}] $condition_limit]
    }

    set best ""
    for {set mask 1} {$mask < (1 << $terms)} {incr mask} {
        set columns {}
        for {set j 0} {$j < $terms} {incr j} {
            if {($mask >> $j) & 1} {
                lappend columns $j
            }
        }
        set solution [least_squares [lmap row $design {lmap j $columns {lindex $row $j}}] $target]
        if {[tcl::mathfunc::min {*}$solution] < 0} {
            continue
        }
        set values [lrepeat $terms 0.0]
        foreach j $columns value $solution {
            lset values $j $value
        }
        set residual [residual_sum $design $values $target]
        if {$best eq "" || $residual < [lindex $best 1]} {
            set best [list $values $residual]
        }
    }
    if {$best eq ""} {
        set values [lrepeat $terms 0.0]
        set best [list $values [residual_sum $design $values $target]]
    }
    lassign $best values residual

    set how [interval_scale $residual [expr {$count - $terms}]]
    set inverse [math::linearalgebra::solveGauss [normal $design] [math::linearalgebra::mkIdentity $terms]]
    set result [dict create condition $condition values $values errors {} sampling {} lower {} upper {} \
        resolved {} scatter [dict get $how scatter] inflated [dict get $how inflated]]
    for {set j 0} {$j < $terms} {incr j} {
        set sampling [expr {sqrt(max([lindex $inverse $j $j], 0.0))}]
        set standard [expr {$sampling * sqrt([dict get $how scale])}]
        set half [expr {[dict get $how quantile] * $standard}]
        set value [lindex $values $j]
        dict lappend result errors $standard
        dict lappend result sampling $sampling
        dict lappend result lower [expr {$value - $half}]
        dict lappend result upper [expr {$value + $half}]
        dict lappend result resolved [expr {$value - $half > 0}]
    }
    return $result
}

# Z'Z of a design whose rows are lists of terms
proc asaro::fit::normal {design} {
    set terms [llength [lindex $design 0]]
    set matrix {}
    for {set i 0} {$i < $terms} {incr i} {
        set line {}
        for {set j 0} {$j < $terms} {incr j} {
            set sum 0.0
            foreach row $design {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }
    return $matrix
}

# Least squares of the target on the columns of a design, through the origin
proc asaro::fit::least_squares {design target} {
    set right {}
    set terms [llength [lindex $design 0]]
    for {set j 0} {$j < $terms} {incr j} {
        set sum 0.0
        foreach row $design y $target {
            set sum [expr {$sum + [lindex $row $j] * $y}]
        }
        lappend right $sum
    }
    return [math::linearalgebra::solveGauss [normal $design] $right]
}

proc asaro::fit::residual_sum {design values target} {
    set sum 0.0
    foreach row $design y $target {
        set fitted 0.0
        foreach x $row value $values {
            set fitted [expr {$fitted + $x * $value}]
        }
        set sum [expr {$sum + ($y - $fitted) ** 2}]
    }
    return $sum
}

# Condition number of a design with its columns scaled to unit length, the
# ratio of its greatest to its least singular value; Inf where a column is zero
# or the columns are dependent
proc asaro::fit::condition {design} {
    set terms [llength [lindex $design 0]]
    set lengths {}
    for {set j 0} {$j < $terms} {incr j} {
        set sum 0.0
        foreach row $design {
            set sum [expr {$sum + [lindex $row $j] ** 2}]
        }
        if {$sum == 0} {
            return Inf
        }
        lappend lengths [expr {sqrt($sum)}]
    }
    if {$terms == 1} {
        return 1.0
    }
    set scaled [lmap row $design {lmap x $row length $lengths {expr {$x / $length}}}]
    set singular [lindex [math::linearalgebra::determineSVD $scaled] 1]
    set least [tcl::mathfunc::min {*}$singular]
    if {$least <= 1e-12 * [tcl::mathfunc::max {*}$singular]} {
        return Inf
    }
    return [expr {[tcl::mathfunc::max {*}$singular] / $least}]
}

# The form of the kit's law for one class, from the scan of its model text:
# propagated where the kit draws W or L of each instance by an absolute spread,
# area where the class is a plain area constant, factor otherwise
proc asaro::fit::form {scan class} {
    if {[dict get $scan $class] ne "modelled"} {
        return "not modelled"
    }
    if {[dict get $scan geometry] eq "modelled"} {
        return propagated
    }
    if {[dict get $scan constant_$class] ne ""} {
        return area
    }
    return factor
}

# The edge terms that the scan finds model text for: width for a draw of w,
# length for a draw of l
proc asaro::fit::edges {scan} {
    set found {}
    foreach term [dict get $scan terms] {
        if {[dict get $term class] eq "geometry" && [dict get $term amplitude] != 0} {
            lappend found [dict get $term parameter]
        }
    }
    set edges {}
    foreach {parameter edge} {w width l length} {
        if {$parameter in $found} {
            lappend edges $edge
        }
    }
    return $edges
}

# Geometry factor of the model text for a class at one instance of w x l um:
# the per-device spread times sqrt(w l), over its value at 1 m x 1 m, where the
# factors have reached their limits. A plain area term gives 1 at every size.
proc asaro::fit::factor {scan class w l} {
    set large 1e6
    return [expr {[spread $scan $class $w $l] * sqrt($w * $l) / ([spread $scan $class $large $large] * $large)}]
}

# Per-device spread of a class's terms at w x l um, added as root sum of squares;
# the current factor relative to its nominal value
proc asaro::fit::spread {scan class w l} {
    set sum 0.0
    foreach term [dict get $scan terms] {
        if {[dict get $term class] ne $class} {
            continue
        }
        lassign [asaro::models::swing $scan $term $w $l] amplitude nominal
        if {$class eq "current_factor"} {
            set amplitude [expr {$amplitude / abs($nominal)}]
        }
        set sum [expr {$sum + $amplitude ** 2}]
    }
    return [expr {sqrt($sum)}]
}

# The squares that multiply the law's squared coefficients at one instance of w
# x l um: the area term, times the text's geometry factor in the factor form or
# the share of the area draw that reaches the figure in the propagated form,
# then each edge term of the additive law. A law with a share command (the
# study of the threshold shares) multiplies its area term by that share too.
proc asaro::fit::law_terms {law w l {fingers ""}} {
    set factor 1.0
    switch -- [dict get $law form] {
        factor {
            set factor [{*}[dict get $law factor] $w $l]
        }
        propagated {
            set factor [dict get [{*}[dict get $law sensitivities] $w $l $fingers] area]
        }
    }
    if {[dict exists $law share]} {
        set factor [expr {$factor * [{*}[dict get $law share] $w $l]}]
    }
    set terms [list [expr {([law [expr {$w * $l}]] * $factor) ** 2}]]
    foreach edge [dict get $law edges] {
        lappend terms [expr {$edge eq "width" ? 1.0 / $w ** 2 : 1.0 / $l ** 2}]
    }
    return $terms
}

# The part of a pair's variance that the propagated law takes from the model
# text alone at one instance: the one-sigma shifts of the W and L draws,
# twice, because each device of the pair draws its own. Zero in other forms.
proc asaro::fit::fixed_variance {law w l {fingers ""}} {
    if {[dict get $law form] ne "propagated"} {
        return 0.0
    }
    set shifts [{*}[dict get $law sensitivities] $w $l $fingers]
    return [expr {2.0 * ([dict get $shifts width] ** 2 + [dict get $shifts length] ** 2)}]
}

# Pair-difference sigma of the kit's law for a device of w x l um drawn as
# instances equal instances side by side, each with its own draw and, where
# fingers is given, each in that many fingers (else as the pair decks draw
# it). law is a dict of form, edges (width, length, those of the law),
# coefficients (area and each edge), for the factor form factor, a command
# that takes w and l, and for the propagated form sensitivities, a command
# that takes w, l and fingers and gives the area share and the W and L shifts.
# The W and L draws of k instances average to 1/sqrt(k) of one instance's.
proc asaro::fit::law_sigma {law w l {instances 1} {fingers ""}} {
    foreach {what value} [list W $w L $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "the law needs a positive $what in um, not '$value'"
        }
    }
    if {![string is integer -strict $instances] || $instances < 1} {
        error "a device is drawn as one instance or more, not '$instances'"
    }
    if {$fingers ne "" && (![string is integer -strict $fingers] || $fingers < 1)} {
        error "an instance has one finger or more, not '$fingers'"
    }
    set finger [expr {double($w) / $instances}]
    set variance [fixed_variance $law $finger $l $fingers]
    foreach term [law_terms $law $finger $l $fingers] name [concat area [dict get $law edges]] {
        set variance [expr {$variance + [dict get $law coefficients $name] ** 2 * $term}]
    }
    return [expr {sqrt($variance / $instances)}]
}

# The kit's law of one class fitted to the fit and edge rows of one device and
# temperature, with its prediction error at every held-out geometry and its
# residual at the reported and study ones. form may name another form than the
# model text's, for a comparison. The propagated form needs sensitivity, a
# command that takes polarity, class, temperature, w, l and fingers, and the
# share study passes share, a command that takes w and l.
proc asaro::fit::judge_law {scan class key rows {form ""} {sensitivity ""} {share ""}} {
    if {$form eq ""} {
        set form [form $scan $class]
    }
    set law [dict create form $form edges [expr {$form eq "additive" ? [edges $scan] : {}}] coefficients {}]
    if {$form eq "factor"} {
        dict set law factor [list [namespace current]::factor $scan $class]
    }
    if {$share ne ""} {
        dict set law share $share
    }
    if {$form eq "propagated"} {
        if {$sensitivity eq ""} {
            error "the propagated law of [dict get $scan device] needs the sensitivities of its geometries"
        }
        set first [lindex $rows 0]
        dict set law sensitivities [list {*}$sensitivity [dict get $first polarity] $class \
            [dict get $first temperature]]
    }

    set fitted {}
    set counts {}
    set offsets {}
    foreach row $rows {
        if {[dict get $row group] in {fit edge}} {
            lappend fitted [list [expr {[measured $row $key] ** 2}] {*}[law_terms $law {*}[shape $row]]]
            lappend counts [count_of $row]
            lappend offsets [fixed_variance $law {*}[shape $row]]
        }
    }
    set regression [regress_terms $fitted $counts $offsets]

    # Each term is the square root of its fitted square, and so are its bounds;
    # the square and its errors stay beside it for the refits
    set terms {}
    set index 0
    foreach name [concat area [dict get $law edges]] {
        set square [lindex [dict get $regression values] $index]
        set lower [lindex [dict get $regression lower] $index]
        set upper [lindex [dict get $regression upper] $index]
        dict set law coefficients $name [expr {sqrt($square)}]
        dict set terms $name [dict create value [expr {sqrt($square)}] lower [expr {sqrt(max($lower, 0.0))}] \
            upper [expr {sqrt(max($upper, 0.0))}] resolved [lindex [dict get $regression resolved] $index] \
            square $square square_error [lindex [dict get $regression errors] $index] \
            square_sampling [lindex [dict get $regression sampling] $index]]
        incr index
    }
    set outcome [dict create form $form condition [dict get $regression condition] terms $terms \
        scatter [dict get $regression scatter] inflated [dict get $regression inflated]]
    foreach row $rows {
        set group [dict get $row group]
        if {$group in {fit edge}} {
            continue
        }
        set predicted [law_sigma $law {*}[shape $row]]
        set how [expr {$group eq "heldout" ? "error_of" : "residual_of"}]
        dict set outcome $group [label [dict get $row geometry]] [$how $predicted [measured $row $key]]
    }
    if {$form eq "propagated"} {
        dict set outcome free_scales [free_scales $law $key $rows]
    }
    return $outcome
}

# Diagnostic of the propagated law: the same rows fitted with the W and L
# shifts each under a free scale beside the area term. A scale far from 1 means
# that the model text is not read right. For beta the W shift is close to 1/W,
# which on aspect ratios of 1 and 2 trades against the area term, so this fit
# is printed only. Returns the area term and the two scales, each scale with
# whether its interval stays above zero, or the reason why the rows cannot
# separate them.
proc asaro::fit::free_scales {law key rows} {
    set fitted {}
    set counts {}
    foreach row $rows {
        if {[dict get $row group] ni {fit edge}} {
            continue
        }
        set shifts [{*}[dict get $law sensitivities] {*}[shape $row] ""]
        lappend fitted [list [expr {[measured $row $key] ** 2}] [lindex [law_terms $law {*}[shape $row]] 0] \
            [expr {2.0 * [dict get $shifts width] ** 2}] [expr {2.0 * [dict get $shifts length] ** 2}]]
        lappend counts [count_of $row]
    }
    if {[catch {regress_terms $fitted $counts} regression]} {
        return [dict create separated 0 reason $regression]
    }
    lassign [dict get $regression values] area width length
    lassign [dict get $regression resolved] -> width_resolved length_resolved
    return [dict create separated 1 area [expr {sqrt($area)}] width [expr {sqrt($width)}] \
        length [expr {sqrt($length)}] width_resolved $width_resolved length_resolved $length_resolved \
        condition [dict get $regression condition]]
}

# The measured sigma of a row, which must be a positive number
proc asaro::fit::measured {row key} {
    set where [label [dict get $row geometry]]
    if {![dict exists $row $key]} {
        error "the row of $where um has no $key"
    }
    set sigma [dict get $row $key]
    if {![string is double -strict $sigma] || $sigma <= 0} {
        error "the $key of $where um is '$sigma', not a positive number"
    }
    return $sigma
}

proc asaro::fit::count_of {row} {
    if {![dict exists $row pairs]} {
        error "the row of [label [dict get $row geometry]] um has no count of pairs"
    }
    return [dict get $row pairs]
}

# Residual of a reported geometry: measured less predicted, in percent of the prediction
proc asaro::fit::residual {coefficient area sigma} {
    return [residual_of [predict $coefficient $area] $sigma]
}

proc asaro::fit::residual_of {predicted measured} {
    return [expr {100.0 * ($measured - $predicted) / $predicted}]
}

# Error of a held-out prediction: predicted less measured, in percent of the measured sigma
proc asaro::fit::prediction_error {coefficient area sigma} {
    return [error_of [predict $coefficient $area] $sigma]
}

proc asaro::fit::error_of {predicted measured} {
    return [expr {100.0 * ($predicted - $measured) / $measured}]
}

# Where the plain area law holds: the geometry of least area (the narrower of
# two equal areas) at which it, and every geometry at least as wide and as long,
# predicts within validity_limit percent. Each row is a dict with w_um, l_um and
# error_pct and may carry more. Returns a dict of found (0 where no geometry
# qualifies), w_um, l_um, row (the row picked), inside (the geometries at least
# as wide and as long) and count (all geometries).
proc asaro::fit::validity {rows} {
    variable validity_limit
    if {[llength $rows] == 0} {
        error "no geometries to find the validity range in"
    }
    set number 0
    foreach row $rows {
        incr number
        foreach column {w_um l_um error_pct} {
            if {![dict exists $row $column]} {
                error "geometry $number has no column $column"
            }
            set value [dict get $row $column]
            if {![string is double -strict $value] || ($column ne "error_pct" && $value <= 0)} {
                error "geometry $number has $column '$value', not [expr {$column eq "error_pct" ?
                    "a number" : "a positive number"}]"
            }
        }
    }

    set best ""
    foreach row $rows {
        set w [dict get $row w_um]
        set l [dict get $row l_um]
        set inside 0
        set holds 1
        foreach other $rows {
            if {[dict get $other w_um] >= $w && [dict get $other l_um] >= $l} {
                incr inside
                if {abs([dict get $other error_pct]) > $validity_limit} {
                    set holds 0
                }
            }
        }
        if {!$holds} {
            continue
        }
        if {$best eq "" || [compare [list $w $l] [list [dict get $best w_um] [dict get $best l_um]]] < 0} {
            set best [dict create found 1 w_um $w l_um $l row $row inside $inside]
        }
    }
    if {$best eq ""} {
        return [dict create found 0 w_um "" l_um "" row "" inside 0 count [llength $rows]]
    }
    return [dict replace $best count [llength $rows]]
}

# The geometry of least area, the narrower one where two areas are equal
proc asaro::fit::smallest {geometries} {
    if {[llength $geometries] == 0} {
        error "no geometries to pick the smallest from"
    }
    set sorted [lsort -command [namespace current]::compare $geometries]
    return [lindex $sorted 0]
}

proc asaro::fit::compare {first second} {
    lassign $first w1 l1
    lassign $second w2 l2
    set difference [expr {$w1 * $l1 - $w2 * $l2}]
    if {$difference == 0} {
        set difference [expr {$w1 - $w2}]
    }
    return [expr {$difference < 0 ? -1 : ($difference > 0 ? 1 : 0)}]
}

# A MOS geometry {W L} reads WxL, a bipolar one {k 6} or {nx 4} reads k6 or nx4
proc asaro::fit::label {geometry} {
    if {[lindex $geometry 0] in {k nx}} {
        return [join $geometry ""]
    }
    return [join $geometry x]
}

# The rectangle whose area a row's sigma scales with: W x L of a MOS pair, and
# the emitter of a bipolar side, k or Nx emitters long
proc asaro::fit::shape {row} {
    if {[dict exists $row shape]} {
        return [dict get $row shape]
    }
    return [dict get $row geometry]
}

proc asaro::fit::device_name {kit device} {
    if {$device in {nmos pmos}} {
        return [dict get [asaro::kit::device $kit $device] name]
    }
    return $device
}

# Scan of the kit's mismatch section for one device
proc asaro::fit::scan {kit polarity} {
    set entry [asaro::kit::get $kit]
    set device [dict get $entry $polarity]
    set section [dict get [dict get $entry mismatch] tt]
    return [asaro::models::scan [lindex [dict get $entry models] 0] $section [dict get $device name] \
        [dict get $entry scale]]
}

# Scan of the kit's bipolar mismatch section for one device. Its constant is the
# spread of one device times the square root of its emitter area, in um.
proc asaro::fit::bipolar_scan {kit name} {
    set entry [asaro::kit::get $kit]
    set scan [asaro::models::scan [dict get $entry bipolar_models] [dict get $entry bipolar_section] $name]
    set constant ""
    if {[dict get $scan relative_bipolar] ne "" && [dict exists $entry bipolar $name]} {
        set emitter [dict get [asaro::kit::bipolar $kit $name] emitter]
        set constant [expr {[dict get $scan relative_bipolar] * sqrt([tcl::mathop::* {*}$emitter])}]
    }
    return [dict replace $scan constant_bipolar $constant]
}

proc asaro::fit::place {kit polarity geometry temperature pairs seed} {
    variable build
    set name [device_name $kit $polarity]
    set key "T${temperature}_N${pairs}_S$seed"
    set cache [file join $build fit $kit $name [label $geometry] $key.dict]
    set folder [file join $build runs fit $kit $name [label $geometry] $key]
    return [list $cache $folder]
}

# A record is stored as its text and a last line "check CRC" of that text, so
# that a file cut short by a killed write or garbled is not read. Records written
# before the check line are read only with every key that extract gave them then,
# because a record cut at a space between two keys still parses as a dict.
proc asaro::fit::read_cache {path crc} {
    if {![file readable $path]} {
        return ""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -indices {\ncheck (\d+)\n$} $text line sum]} {
        set record [string range $text 0 [lindex $line 0]-1]
        if {[zlib crc32 $record] != [string range $text {*}$sum]} {
            return ""
        }
    } elseif {[regexp {^([^\n]+)\n$} $text -> record]} {
        if {[catch {dict get $record polarity} polarity]} {
            return ""
        }
        set keys {crc kit polarity geometry temperature pairs seed}
        if {$polarity in {nmos pmos}} {
            lappend keys sigma_dvt_mv sigma_dbeta_pct vt_v dvt_mv dbeta_pct
        } else {
            lappend keys seeds sweep_vbe_v sweep_ic_a sweep_sigma_pct
        }
        if {[dict keys $record] ne $keys} {
            return ""
        }
    } else {
        return ""
    }
    if {[catch {dict get $record crc} stored] || $stored != $crc} {
        return ""
    }
    return $record
}

# The decks of one item, each as {seed deck}: one for a MOS pair, and for a
# bipolar multiplicity as many as its instance budget needs
proc asaro::fit::decks {item} {
    lassign $item kit device geometry temperature pairs seed
    if {$device in {nmos pmos}} {
        return [list [list $seed [asaro::pairs::deck $kit $device {*}$geometry $temperature $pairs $seed]]]
    }
    lassign $geometry what value
    if {$what eq "k"} {
        return [asaro::bipolar::decks $kit $device $value "" $temperature $pairs $seed]
    }
    return [asaro::bipolar::decks $kit $device 1 $value $temperature $pairs $seed]
}

# The item of one device, geometry and temperature as measure takes it, from the
# fit's base seed: a MOS pair draws with the seed of its geometry, and a bipolar
# item keeps the base, from which its decks take theirs
proc asaro::fit::item {kit device geometry temperature pairs seed} {
    if {$device in {nmos pmos}} {
        set seed [asaro::pairs::seed $seed $device {*}$geometry]
    }
    return [list $kit $device $geometry $temperature $pairs $seed]
}

# Measures every pair deck of the list that the cache does not hold yet. Each
# item is {kit device geometry temperature pairs seed}, the device being nmos,
# pmos or the name of a bipolar device; returns the records in order. An item is
# cached as soon as its last deck has ended, so that a fit stopped part way
# resumes from there. An item whose tables cannot be read fails the fit once the
# pool has stopped, and the first such error is raised ahead of the pool's own.
proc asaro::fit::measure {items {progress ""}} {
    variable pending
    array unset pending
    set runs {}
    set records {}
    set index 0
    foreach item $items {
        set decks [decks $item]
        set texts [lmap deck $decks {lindex $deck 1}]
        set crc [zlib crc32 [join $texts ""]]
        lassign [place {*}$item] cache folder
        set folders [list $folder]
        if {[llength $decks] > 1} {
            set folders [lmap deck $decks {file join $folder seed[lindex $deck 0]}]
        }
        set record [read_cache $cache $crc]
        lappend records $record
        if {$record eq ""} {
            set pending($index) [dict create item $item cache $cache folders $folders crc $crc \
                seeds [lmap deck $decks {lindex $deck 0}] left [llength $folders]]
            foreach run $folders text $texts {
                file delete [file join $run pairs.txt]
                set pending(folder,$run) $index
                lappend runs [list $run $text [lindex $item 0]]
            }
        }
        incr index
    }

    set pending(records) $records
    set pending(errors) {}
    set code 0
    if {[llength $runs] > 0} {
        set code [catch {asaro::ngspice::pool $runs $progress "" [namespace current]::ended} message options]
    }
    set records $pending(records)
    set errors $pending(errors)
    array unset pending
    if {[llength $errors] > 0} {
        lassign [lindex $errors 0] message options
        return -options $options $message
    }
    if {$code} {
        return -options $options $message
    }
    return $records
}

# The pool's finished command of measure: one deck of a pending item has ended
proc asaro::fit::ended {folder} {
    variable pending
    set index $pending(folder,$folder)
    dict incr pending($index) left -1
    if {[dict get $pending($index) left] == 0} {
        store $index
    }
}

# Extracts a pending item whose decks have all ended and caches its record. A
# table that cannot be read is kept with its error, and the pool goes on.
proc asaro::fit::store {index} {
    variable pending
    dict with pending($index) {}
    if {[lindex $item 1] in {nmos pmos}} {
        set command [list extract $item [lindex $folders 0] $crc]
    } else {
        set command [list extract_bipolar $item $folders $crc $seeds]
    }
    if {[catch $command result options]} {
        lappend pending(errors) [list $result $options]
        return
    }
    set record $result

    file mkdir [file dirname $cache]
    set channel [open $cache.new w]
    puts $channel $record
    puts $channel "check [zlib crc32 $record]"
    close $channel
    file rename -force $cache.new $cache
    lset pending(records) $index $record

    # The table is several MB, and the cache now holds all that the fit reads of it
    foreach folder $folders {
        file delete [file join $folder pairs.txt]
    }
}

proc asaro::fit::extract {item folder crc} {
    lassign $item kit polarity geometry temperature pairs seed
    set table [asaro::ngspice::read_table [file join $folder pairs.txt] [asaro::pairs::rows $kit]]
    if {[dict size $table] != 2 * $pairs + 1} {
        error "pair table in $folder holds [expr {[dict size $table] - 1}] devices, not [expr {2 * $pairs}]"
    }
    if {[catch {asaro::pairs::extract $table} extracted]} {
        error "pairs in $folder: $extracted"
    }
    return [dict create crc $crc kit $kit polarity $polarity geometry $geometry \
        temperature $temperature pairs $pairs seed $seed \
        sigma_dvt_mv [asaro::pairs::sigma [dict get $extracted dvt_mv]] \
        sigma_dbeta_pct [asaro::pairs::sigma [dict get $extracted dbeta_pct]] \
        vt_v [dict get $extracted vt_v] \
        dvt_mv [dict get $extracted dvt_mv] dbeta_pct [dict get $extracted dbeta_pct]]
}

# The record of one bipolar item from the tables of its decks: the mean
# collector current and sigma(dIc/Ic) at every point of the sweep. The fixed VBE
# is picked later, so that a change of it needs no new run.
proc asaro::fit::extract_bipolar {item folders crc seeds} {
    lassign $item kit name geometry temperature pairs seed
    lassign $geometry what value
    set k [expr {$what eq "k" ? $value : 1}]
    set tables {}
    foreach folder $folders size [asaro::bipolar::splits $k $pairs] {
        set table [asaro::ngspice::read_table [file join $folder pairs.txt] [asaro::bipolar::rows]]
        if {[dict size $table] != 2 * $size + 1} {
            error "pair table in $folder holds [expr {[dict size $table] - 1}] collector currents,\
                not [expr {2 * $size}]"
        }
        lappend tables $table
    }
    if {[catch {asaro::bipolar::extract $tables} extracted]} {
        error "pairs in [lindex $folders 0]: $extracted"
    }
    lassign $extracted vbe currents differences
    set sigmas [lmap row $differences {asaro::pairs::sigma $row}]
    return [dict create crc $crc kit $kit polarity $name geometry $geometry \
        temperature $temperature pairs $pairs seed $seed seeds $seeds \
        sweep_vbe_v $vbe sweep_ic_a $currents sweep_sigma_pct $sigmas]
}

# Fits one kit. Options: -temperatures, -pairs, -seed, -groups, -devices (nmos,
# pmos and the kit's bipolar devices, all by default), -sensitivities (the
# table of asaro::sensitivity::read or table; where the kit needs one and none
# is given, its groups' geometries are simulated) and -progress. Returns a dict
# with the scan, the coefficient of each device, class and temperature, the
# sigma of every geometry and the sensitivity table.
proc asaro::fit::kit {kit args} {
    variable groups
    set entry [asaro::kit::get $kit]
    set bipolar [dict get $entry bipolar]
    set options [dict merge [dict create -temperatures 25 -pairs 400 -seed 1 \
        -groups {reported fit edge heldout study} -devices [concat nmos pmos [dict keys $bipolar]] \
        -sensitivities "" -progress ""] $args]
    foreach key [dict keys $options] {
        if {$key ni {-temperatures -pairs -seed -groups -devices -sensitivities -progress}} {
            error "unknown fit option $key"
        }
    }
    set temperatures [dict get $options -temperatures]
    set pairs [dict get $options -pairs]
    set seed [dict get $options -seed]
    set wanted [dict get $options -groups]
    set devices [dict get $options -devices]
    asaro::kit::check_temperatures $kit $temperatures
    if {![string is integer -strict $pairs] || $pairs < 2} {
        error "pairs must be a whole number of at least 2, not '$pairs'"
    }
    if {![string is integer -strict $seed] || $seed < 1} {
        error "seed must be a whole number of at least 1, not '$seed'"
    }
    foreach group {fit edge} {
        if {$group ni $wanted} {
            error "the $group group is needed to fit"
        }
    }
    foreach group $wanted {
        if {![dict exists $groups $group]} {
            error "unknown geometry group '$group'"
        }
    }
    if {[llength $devices] == 0} {
        error "a fit needs at least one device"
    }
    foreach device $devices {
        if {$device ni {nmos pmos} && ![dict exists $bipolar $device]} {
            error "$kit has no device '$device' to fit: nmos, pmos or one of [join [dict keys $bipolar] {, }]"
        }
    }

    # Every geometry is checked against the kit before anything runs
    set items {}
    set memberships {}
    set scans {}
    foreach polarity {nmos pmos} {
        if {$polarity ni $devices} {
            continue
        }
        dict set scans $polarity [scan $kit $polarity]
        foreach group $wanted {
            foreach geometry [dict get $groups $group] {
                asaro::pairs::check $kit $polarity {*}$geometry
                foreach temperature $temperatures {
                    lappend items [item $kit $polarity $geometry $temperature $pairs $seed]
                    lappend memberships $group
                }
            }
        }
    }

    # Bipolar pairs by multiplicity, and the Nx study where the device has Nx
    variable multiplicities
    variable nx_study
    set scanned {}
    foreach name [concat [dict keys $bipolar] [dict get $entry bipolar_scanned]] {
        dict set scanned $name [bipolar_scan $kit $name]
    }
    dict for {name device} $bipolar {
        if {$name ni $devices} {
            continue
        }
        set geometries {}
        foreach group $wanted {
            if {$group eq "study"} {
                if {[dict exists $device nxmax]} {
                    lappend geometries {*}[lmap nx $nx_study {list $group [list nx $nx]}]
                }
                continue
            }
            # The edge group has no bipolar counterpart
            if {[dict exists $multiplicities $group]} {
                lappend geometries {*}[lmap k [dict get $multiplicities $group] {list $group [list k $k]}]
            }
        }
        foreach member $geometries {
            lassign $member group geometry
            foreach temperature $temperatures {
                lappend items [item $kit $name $geometry $temperature $pairs $seed]
                lappend memberships $group
            }
        }
    }

    set records [measure $items [dict get $options -progress]]

    set sensitivities [dict get $options -sensitivities]
    if {$sensitivities eq "" && [asaro::sensitivity::needed $kit]} {
        set sensitivities [asaro::sensitivity::table [asaro::sensitivity::measure $kit \
            [asaro::sensitivity::requests $kit $temperatures $wanted]]]
    }
    set sensitivity [expr {$sensitivities eq "" ? "" : [list asaro::sensitivity::shifts $kit $sensitivities]}]

    set sigmas {}
    foreach record $records group $memberships {
        set record [dict replace $record group $group]
        if {[dict get $record polarity] ni {nmos pmos}} {
            set record [bipolar_record $kit $record]
        }
        lappend sigmas $record
    }
    set result [dict create kit $kit pairs $pairs seed $seed temperatures $temperatures scans $scans \
        bipolar_scans $scanned sigmas $sigmas sensitivities $sensitivities devices {}]
    dict set result devices [judge_all $scans $scanned $sigmas $temperatures $sensitivity]
    return $result
}

# The coefficients of every device, class and temperature that the sigmas hold,
# from the MOS scans by polarity and the bipolar scans by name, with the
# sensitivity command of judge
proc asaro::fit::judge_all {scans bipolar_scans sigmas temperatures {sensitivity ""}} {
    variable coefficients
    variable bipolar_coefficient
    set devices {}
    foreach polarity {nmos pmos} {
        if {![dict exists $scans $polarity]} {
            continue
        }
        set scan [dict get $scans $polarity]
        foreach temperature $temperatures {
            set rows [rows_of $sigmas $polarity $temperature]
            dict for {class coefficient} $coefficients {
                dict set devices $polarity $temperature $class [judge $scan $class $coefficient $rows $sensitivity]
            }
        }
    }

    set names {}
    foreach record $sigmas {
        set name [dict get $record polarity]
        if {$name ni {nmos pmos} && $name ni $names} {
            lappend names $name
        }
    }
    foreach name $names {
        foreach temperature $temperatures {
            set rows [rows_of $sigmas $name $temperature]
            dict set devices $name $temperature bipolar \
                [judge [dict get $bipolar_scans $name] bipolar $bipolar_coefficient $rows]
        }
    }
    return $devices
}

proc asaro::fit::rows_of {sigmas device temperature} {
    set rows {}
    foreach record $sigmas {
        if {[dict get $record polarity] eq $device && [dict get $record temperature] == $temperature} {
            lappend rows $record
        }
    }
    if {[llength $rows] == 0} {
        error "no sigmas of $device at $temperature C"
    }
    return $rows
}

# A bipolar record with its emitter shape, its ideal region and its figures at
# the device's fixed VBE, which must lie inside the region of every sweep, or
# the fit stops
proc asaro::fit::bipolar_record {kit record} {
    set name [dict get $record polarity]
    lassign [dict get $record geometry] what value
    set device [asaro::kit::bipolar $kit $name]
    lassign [dict get $device emitter] width length
    set fixed [dict get $device vbe]
    set temperature [dict get $record temperature]
    set region [asaro::bipolar::region [dict get $record sweep_vbe_v] [dict get $record sweep_ic_a] \
        [dict get $record sweep_sigma_pct] $temperature]
    set what [expr {$what eq "k" ? "$value x $name" : "$name at Nx = $value"}]
    asaro::bipolar::check_region "$what at $temperature C" $fixed $region

    # The ends of the sweep lie outside every region, so index - 1 is an inner point
    set index [asaro::bipolar::point [dict get $record sweep_vbe_v] $fixed]
    return [dict replace $record shape [list $width [expr {$value * $length}]] vbe_v $fixed \
        sigma_dic_pct [lindex [dict get $record sweep_sigma_pct] $index] \
        ic_a [lindex [dict get $record sweep_ic_a] $index] \
        region_low_v [dict get $region low] region_high_v [dict get $region high] \
        ideality [lindex [dict get $region ideality] $index-1] least_ideality [dict get $region least] \
        sweep_ideality [dict get $region ideality]]
}

# Coefficient of one class from the rows of one device and temperature.
# sensitivity is the command that gives the propagated law its W and L shifts
# (asaro::sensitivity::shifts with the kit and its table), where the kit needs it.
proc asaro::fit::judge {scan class coefficient rows {sensitivity ""}} {
    set key sigma_[dict get $coefficient field]
    if {[dict get $scan $class] ne "modelled"} {
        return [dict create value "not modelled"]
    }

    # A term in the model whose spread is exactly zero means mismatch did not act
    foreach row $rows {
        if {[dict get $row $key] == 0} {
            error "mismatch did not act: the sigma of [dict get $coefficient name] is exactly\
                zero at [label [dict get $row geometry]] um and [dict get $row temperature] C"
        }
    }

    set points {}
    foreach row $rows {
        if {[dict get $row group] eq "fit"} {
            lappend points [list [tcl::mathop::* {*}[shape $row]] [dict get $row $key] [count_of $row]]
        }
    }
    set area [area_fit $points]
    set value [dict get $area value]
    set outcome [dict merge $area [dict create diagnostic [diagnostic [lmap point $points {lrange $point 0 1}]]]]

    # The plain area law at every geometry, the fitted ones too, for its validity
    # range. The bipolar Nx study is another device and stays out of that range.
    set errors {}
    foreach row $rows {
        if {[lindex [dict get $row geometry] 0] eq "nx"} {
            continue
        }
        lassign [shape $row] w l
        set error [prediction_error $value [expr {$w * $l}] [dict get $row $key]]
        dict set outcome area_law [label [dict get $row geometry]] $error
        lappend errors [dict create w_um $w l_um $l error_pct $error geometry [dict get $row geometry]]
    }
    dict set outcome validity [validity $errors]

    foreach row $rows {
        set group [dict get $row group]
        if {$group eq "fit"} {
            continue
        }
        set area [tcl::mathop::* {*}[shape $row]]
        set how [expr {$group eq "heldout" ? "prediction_error" : "residual"}]
        dict set outcome $group [label [dict get $row geometry]] [$how $value $area [dict get $row $key]]
    }

    # The smallest of the reported geometries, whose residual the tables give
    set shapes {}
    set labels {}
    foreach row $rows {
        if {[dict get $row group] ne "reported"} {
            continue
        }
        lappend shapes [shape $row]
        if {![dict exists $labels [shape $row]]} {
            dict set labels [shape $row] [label [dict get $row geometry]]
        }
    }
    if {[llength $shapes] > 0} {
        dict set outcome smallest [dict get $labels [smallest $shapes]]
    }

    if {$class in {threshold current_factor}} {
        dict set outcome law [judge_law $scan $class $key $rows "" $sensitivity]
        if {[dict get $outcome law form] eq "propagated"} {
            dict set outcome additive [judge_law $scan $class $key $rows additive]
        }
    }

    # A plain area constant of the kit, for a pair the square root of 2 larger,
    # against the thesis's coefficient and the law's area term
    set constant [dict get $scan constant_$class]
    if {$constant ne ""} {
        set pair [expr {sqrt(2.0) * $constant * [dict get $coefficient scale]}]
        dict set outcome kit_constant $pair
        dict set outcome kit_ratio [expr {$value / $pair}]
        if {[dict exists $outcome law terms area]} {
            dict set outcome law kit_ratio [expr {[dict get $outcome law terms area value] / $pair}]
        }
    }
    return $outcome
}

proc asaro::fit::number {value {digits 4}} {
    if {$value eq ""} {
        return ""
    }
    return [format %.${digits}g $value]
}

# The coefficient table and the sigma table of one kit's fit, as KIT.csv and
# KIT_sigmas.csv in folder. The first line of each names the command that made it.
proc asaro::fit::write {result folder command} {
    variable groups
    variable coefficients
    set kit [dict get $result kit]
    file mkdir $folder

    set columns {kit device coefficient unit temperature_c value value_lower value_upper value_scatter
        value_widened pairs seed valid_w_um valid_l_um valid_inside valid_count}
    foreach geometry [dict get $groups heldout] {
        lappend columns heldout_[label $geometry]_pct
    }
    lappend columns smallest smallest_residual_pct
    foreach geometry [dict get $groups reported] {
        lappend columns residual_[label $geometry]_pct
    }
    foreach geometry [dict get $groups study] {
        lappend columns study_[label $geometry]_pct
    }
    lappend columns kit_pair_constant ratio_to_kit unweighted_intercept unweighted_slope
    lappend columns law law_a law_a_lower law_a_upper law_b_w law_b_w_lower law_b_w_upper \
        law_b_l law_b_l_lower law_b_l_upper law_condition law_scatter law_widened
    foreach geometry [dict get $groups heldout] {
        lappend columns law_heldout_[label $geometry]_pct
    }
    foreach group {reported study} {
        foreach geometry [dict get $groups $group] {
            lappend columns law_residual_[label $geometry]_pct
        }
    }
    lappend columns law_ratio_to_kit law_free_area law_free_scale_w law_free_scale_l
    foreach geometry [dict get $groups heldout] {
        lappend columns additive_heldout_[label $geometry]_pct
    }

    set lines [list "# made by: $command" [join $columns ,]]
    foreach polarity {nmos pmos} {
        set name [dict get [asaro::kit::device $kit $polarity] name]
        foreach temperature [dict get $result temperatures] {
            dict for {class coefficient} $coefficients {
                set outcome [dict get $result devices $polarity $temperature $class]
                set row [list $kit $name [dict get $coefficient name] [dict get $coefficient unit] \
                    $temperature]
                set value [dict get $outcome value]
                if {$value eq "not modelled"} {
                    lappend lines [unmodelled $row $result $columns]
                    continue
                }
                lappend row {*}[interval_cells $outcome] [dict get $result pairs] [dict get $result seed] \
                    {*}[validity_cells [dict get $outcome validity]]
                foreach geometry [dict get $groups heldout] {
                    lappend row [number [lookup $outcome heldout [label $geometry]] 3]
                }
                set smallest [lookup $outcome smallest]
                lappend row $smallest [expr {$smallest eq "" ? "" : [number [lookup $outcome reported $smallest] 3]}]
                foreach geometry [dict get $groups reported] {
                    lappend row [number [lookup $outcome reported [label $geometry]] 3]
                }
                foreach geometry [dict get $groups study] {
                    lappend row [number [lookup $outcome study [label $geometry]] 3]
                }
                lappend row [number [lookup $outcome kit_constant]] [number [lookup $outcome kit_ratio]]
                lappend row {*}[lmap value [dict get $outcome diagnostic] {number $value}]
                lappend row {*}[law_cells [dict get $outcome law]]
                foreach geometry [dict get $groups heldout] {
                    lappend row [number [lookup $outcome law heldout [label $geometry]] 3]
                }
                foreach group {reported study} {
                    foreach geometry [dict get $groups $group] {
                        lappend row [number [lookup $outcome law $group [label $geometry]] 3]
                    }
                }
                lappend row [number [lookup $outcome law kit_ratio]] {*}[free_cells [lookup $outcome law free_scales]]
                foreach geometry [dict get $groups heldout] {
                    lappend row [number [lookup $outcome additive heldout [label $geometry]] 3]
                }
                lappend lines [join $row ,]
            }
        }
    }
    set coefficients_path [file join $folder $kit.csv]
    write_lines $coefficients_path $lines

    set lines [list "# made by: $command" [join {kit device group w_um l_um temperature_c pairs seed
        sigma_dvt_mv sigma_dbeta_pct vt_v area_law_dvt_pct area_law_dbeta_pct} ,]]
    foreach record [dict get $result sigmas] {
        set polarity [dict get $record polarity]
        if {$polarity ni {nmos pmos}} {
            continue
        }
        set name [dict get [asaro::kit::device $kit $polarity] name]
        set temperature [dict get $record temperature]
        lassign [dict get $record geometry] w l
        set errors {}
        foreach class {threshold current_factor} {
            lappend errors [number [lookup [dict get $result devices $polarity $temperature $class] \
                area_law [label [dict get $record geometry]]] 3]
        }
        lappend lines [join [list $kit $name [dict get $record group] $w $l \
            $temperature [dict get $record pairs] [dict get $record seed] \
            [number [dict get $record sigma_dvt_mv] 5] [number [dict get $record sigma_dbeta_pct] 5] \
            [number [dict get $record vt_v] 5] {*}$errors] ,]
    }
    set sigmas_path [file join $folder ${kit}_sigmas.csv]
    write_lines $sigmas_path $lines
    return [list $coefficients_path $sigmas_path]
}

# The bipolar tables of one kit's fit in folder: KIT_bipolar.csv with the
# A-factor of each device and temperature, KIT_bipolar_sigmas.csv with the sigma
# and ideal region of every deck, KIT_bipolar_sweeps.csv with the VBE sweeps at
# one multiplicity, and KIT_bipolar_scan.csv with the scan of every bipolar device
proc asaro::fit::write_bipolar {result folder command} {
    variable multiplicities
    variable nx_study
    variable bipolar_coefficient
    variable sweep_multiplicity
    set kit [dict get $result kit]
    set devices [dict get [asaro::kit::get $kit] bipolar]
    file mkdir $folder
    set written {}

    set columns {kit device coefficient unit temperature_c value value_lower value_upper value_scatter
        value_widened pairs seed vbe_v emitter_um2 valid_k valid_inside valid_count}
    foreach k [dict get $multiplicities heldout] {
        lappend columns heldout_k${k}_pct
    }
    lappend columns smallest smallest_residual_pct
    foreach nx $nx_study {
        lappend columns study_nx${nx}_pct
    }
    lappend columns kit_pair_constant ratio_to_kit unweighted_intercept unweighted_slope
    set lines [list "# made by: $command" [join $columns ,]]
    dict for {name device} $devices {
        set emitter [tcl::mathop::* {*}[dict get $device emitter]]
        foreach temperature [dict get $result temperatures] {
            set outcome [dict get $result devices $name $temperature bipolar]
            set row [list $kit $name [dict get $bipolar_coefficient name] \
                [dict get $bipolar_coefficient unit] $temperature]
            set value [dict get $outcome value]
            if {$value eq "not modelled"} {
                lappend lines [unmodelled $row $result $columns]
                continue
            }
            set validity [dict get $outcome validity]
            set least none
            if {[dict get $validity found]} {
                set least [lindex [dict get $validity row geometry] 1]
            }
            lappend row {*}[interval_cells $outcome] [dict get $result pairs] [dict get $result seed] \
                [dict get $device vbe] [number $emitter] $least [dict get $validity inside] \
                [dict get $validity count]
            foreach k [dict get $multiplicities heldout] {
                lappend row [number [lookup $outcome heldout k$k] 3]
            }
            set smallest [lookup $outcome smallest]
            lappend row $smallest [expr {$smallest eq "" ? "" : [number [lookup $outcome reported $smallest] 3]}]
            foreach nx $nx_study {
                lappend row [number [lookup $outcome study nx$nx] 3]
            }
            lappend row [number [lookup $outcome kit_constant]] [number [lookup $outcome kit_ratio]]
            lappend row {*}[lmap value [dict get $outcome diagnostic] {number $value}]
            lappend lines [join $row ,]
        }
    }
    lappend written [file join $folder ${kit}_bipolar.csv]
    write_lines [lindex $written end] $lines

    set lines [list "# made by: $command" [join {kit device group geometry emitter_um2 temperature_c
        pairs seeds vbe_v ic_a sigma_dic_pct region_low_v region_high_v ideality least_ideality
        area_law_dic_pct} ,]]
    set sweeps [list "# made by: $command" \
        "kit,device,k,temperature_c,vbe_v,ic_a,sigma_dic_pct,ideality"]
    foreach record [dict get $result sigmas] {
        set name [dict get $record polarity]
        if {$name in {nmos pmos}} {
            continue
        }
        set geometry [dict get $record geometry]
        set temperature [dict get $record temperature]
        lappend lines [join [list $kit $name [dict get $record group] [label $geometry] \
            [number [tcl::mathop::* {*}[shape $record]]] $temperature [dict get $record pairs] \
            [join [dict get $record seeds] " "] [dict get $record vbe_v] [number [dict get $record ic_a]] \
            [number [dict get $record sigma_dic_pct] 5] [dict get $record region_low_v] \
            [dict get $record region_high_v] [number [dict get $record ideality] 5] \
            [number [dict get $record least_ideality] 5] \
            [number [lookup [dict get $result devices $name $temperature bipolar] area_law [label $geometry]] 3]] ,]
        if {$geometry ne [list k $sweep_multiplicity]} {
            continue
        }
        # The ends of the sweep have no ideality factor
        set factors [concat [list ""] [dict get $record sweep_ideality] [list ""]]
        foreach vbe [dict get $record sweep_vbe_v] current [dict get $record sweep_ic_a] \
                sigma [dict get $record sweep_sigma_pct] factor $factors {
            lappend sweeps [join [list $kit $name $sweep_multiplicity $temperature [format %.3f $vbe] \
                [number $current] [number $sigma 5] [number $factor 5]] ,]
        }
    }
    lappend written [file join $folder ${kit}_bipolar_sigmas.csv]
    write_lines [lindex $written end] $lines
    lappend written [file join $folder ${kit}_bipolar_sweeps.csv]
    write_lines [lindex $written end] $sweeps

    set lines [list "# made by: $command" "kit,device,fitted,bipolar,spread_pct,terms"]
    dict for {name scan} [dict get $result bipolar_scans] {
        set terms {}
        foreach term [dict get $scan terms] {
            if {[dict get $term class] eq "bipolar" && [dict get $term amplitude] != 0} {
                lappend terms [join [concat [dict get $term parameter] [dict get $term via]] " < "]
            }
        }
        set spread [dict get $scan relative_bipolar]
        if {$spread ne ""} {
            set spread [number [expr {100.0 * $spread}]]
        }
        lappend lines [join [list $kit $name [expr {[dict exists $devices $name] ? "yes" : "no"}] \
            [dict get $scan bipolar] $spread [join $terms {; }]] ,]
    }
    lappend written [file join $folder ${kit}_bipolar_scan.csv]
    write_lines [lindex $written end] $lines
    return $written
}

# The law's cells of a table line: its form, then the area, width and length
# terms, each as its value and its lower and upper bounds, then the condition
# number, the scatter and whether the residuals widened the intervals. A term
# whose interval includes zero reads "not resolved" beside its bounds, a term
# that the propagated law takes from the sensitivities "propagated", and a term
# without model text "not modelled".
proc asaro::fit::law_cells {law} {
    set cells [list [dict get $law form]]
    foreach name {area width length} {
        if {![dict exists $law terms $name]} {
            lappend cells [expr {[dict get $law form] eq "propagated" ? "propagated" : "not modelled"}] "" ""
            continue
        }
        set term [dict get $law terms $name]
        lappend cells [expr {[dict get $term resolved] ? [number [dict get $term value]] : "not resolved"}] \
            [number [dict get $term lower]] [number [dict get $term upper]]
    }
    lappend cells [number [dict get $law condition] 3] [number [dict get $law scatter] 3] [dict get $law inflated]
    return $cells
}

# The free-scale diagnostic's cells: the area term and the W and L scales, a
# scale whose interval reaches zero "not resolved", and "not separated" where
# the rows could not tell the terms apart; empty without the diagnostic
proc asaro::fit::free_cells {free} {
    if {$free eq ""} {
        return {"" "" ""}
    }
    if {![dict get $free separated]} {
        return {"not separated" "" ""}
    }
    set cells [list [number [dict get $free area]]]
    foreach edge {width length} {
        lappend cells [expr {[dict get $free ${edge}_resolved] ? [number [dict get $free $edge] 3] : "not resolved"}]
    }
    return $cells
}

# The area coefficient's cells: its value, its bounds, its scatter and whether
# the residuals widened its interval
proc asaro::fit::interval_cells {outcome} {
    return [list [number [dict get $outcome value]] [number [dict get $outcome lower]] \
        [number [dict get $outcome upper]] [number [dict get $outcome scatter] 3] [dict get $outcome inflated]]
}

# The validity range's cells: the W and L picked, or "none" where no geometry
# qualifies, then the geometries inside the range and all of them
proc asaro::fit::validity_cells {validity} {
    if {![dict get $validity found]} {
        return [list none none 0 [dict get $validity count]]
    }
    return [list [dict get $validity w_um] [dict get $validity l_um] [dict get $validity inside] \
        [dict get $validity count]]
}

# A table line of a coefficient without a term: the row so far, "not modelled",
# the pairs and the seed, and empty fields to the end
proc asaro::fit::unmodelled {row result columns} {
    lappend row "not modelled" [dict get $result pairs] [dict get $result seed]
    while {[llength $row] < [llength $columns]} {
        lappend row ""
    }
    return [join $row ,]
}

proc asaro::fit::lookup {outcome args} {
    if {[dict exists $outcome {*}$args]} {
        return [dict get $outcome {*}$args]
    }
    return ""
}

proc asaro::fit::write_lines {path lines} {
    set channel [open $path.new w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.new $path
}

# Times the one-deck method against one ngspice run a sample, on one geometry and
# sample count and on one worker each, so that the ratio is the cost per core
proc asaro::fit::speed {kit polarity geometry samples seed} {
    variable build
    set folder [file join $build runs bench-fit $kit]
    file delete -force $folder
    set deck [asaro::pairs::deck $kit $polarity {*}$geometry 25 $samples $seed]
    set started [clock milliseconds]
    asaro::ngspice::pool [list [list [file join $folder one_deck] $deck $kit]] "" 1
    set one [expr {([clock milliseconds] - $started) / 1000.0}]
    set table [asaro::ngspice::read_table [file join $folder one_deck pairs.txt] [asaro::pairs::rows $kit]]
    set together [asaro::pairs::sigma [dict get [asaro::pairs::extract $table] dvt_mv]]

    set runs {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set deck [asaro::pairs::deck $kit $polarity {*}$geometry 25 1 [expr {$seed + $sample}]]
        lappend runs [list [file join $folder per_sample $sample] $deck $kit]
    }
    set started [clock milliseconds]
    asaro::ngspice::pool $runs "" 1
    set each [expr {([clock milliseconds] - $started) / 1000.0}]
    set differences {}
    foreach run $runs {
        set path [file join [lindex $run 0] pairs.txt]
        set table [asaro::ngspice::read_table $path [asaro::pairs::rows $kit]]
        lappend differences {*}[dict get [asaro::pairs::extract $table] dvt_mv]
    }
    set apart [asaro::pairs::sigma $differences]
    file delete -force $folder

    return [dict create kit $kit device [dict get [asaro::kit::device $kit $polarity] name] \
        w_um [lindex $geometry 0] l_um [lindex $geometry 1] samples $samples jobs 1 \
        one_deck_s [format %.1f $one] per_sample_s [format %.1f $each] \
        ratio [format %.1f [expr {$each / $one}]] \
        sigma_one_deck_mv [format %.4f $together] sigma_per_sample_mv [format %.4f $apart]]
}

proc asaro::fit::write_speed {run path command} {
    set columns [dict keys $run]
    write_lines $path [list "# made by: $command" [join $columns ,] [join [dict values $run] ,]]
}

# The sigma records of one kit from the tables that make fit committed in
# folder, KIT_sigmas.csv and KIT_bipolar_sigmas.csv, in the form that measure
# gives them, each with its group. A table that is missing, garbled, of another
# kit or gives a geometry twice is refused with its line.
proc asaro::fit::committed {kit folder} {
    variable groups
    variable multiplicities
    set entry [asaro::kit::get $kit]
    set names {}
    foreach polarity {nmos pmos} {
        dict set names [dict get [asaro::kit::device $kit $polarity] name] $polarity
    }
    set bipolar [dict get $entry bipolar]

    set records {}
    set seen {}
    foreach {file columns} {
        sigmas {group w_um l_um temperature_c pairs seed sigma_dvt_mv sigma_dbeta_pct vt_v}
        bipolar_sigmas {group geometry temperature_c pairs seeds sigma_dic_pct}
    } {
        set path [file join $folder ${kit}_$file.csv]
        if {[catch {asaro::report::read_csv $path} table]} {
            error "committed sigmas: $table"
        }
        set number 2
        foreach row [lindex $table 1] {
            incr number
            set where "line $number of $path"
            foreach column [concat kit device $columns] {
                if {![dict exists $row $column]} {
                    error "$where has no column $column"
                }
            }
            if {[dict get $row kit] ne $kit} {
                error "$where holds kit '[dict get $row kit]', not $kit"
            }
            set device [dict get $row device]
            foreach column $columns {
                set value [dict get $row $column]
                switch -- $column {
                    group {
                        set known [expr {[dict exists $names $device] ? $groups : $multiplicities}]
                        set ok [expr {[dict exists $known $value] || $value eq "study"}]
                    }
                    geometry {
                        set ok [regexp {^(k|nx)([1-9][0-9]*)$} $value]
                    }
                    pairs - seed {
                        set ok [expr {[string is integer -strict $value] && $value > 0}]
                    }
                    seeds {
                        set ok [expr {[llength $value] > 0
                            && [llength [lsearch -all -not -regexp $value {^[1-9][0-9]*$}]] == 0}]
                    }
                    temperature_c {
                        set ok [string is double -strict $value]
                    }
                    default {
                        set ok [expr {[string is double -strict $value] && $value > 0}]
                    }
                }
                if {!$ok} {
                    error "$where has $column '$value', which is not a valid value there"
                }
            }

            set key [list $device [expr {$file eq "sigmas" ? [list [dict get $row w_um] [dict get $row l_um]]
                : [dict get $row geometry]}] [expr {double([dict get $row temperature_c])}]]
            if {[dict exists $seen $key]} {
                error "$where gives $device at [lindex $key 1] and [dict get $row temperature_c] C again,\
                    after [dict get $seen $key]"
            }
            dict set seen $key $where

            set common [dict create group [dict get $row group] temperature [dict get $row temperature_c] \
                pairs [dict get $row pairs]]
            if {[dict exists $names $device]} {
                if {$file ne "sigmas"} {
                    error "$where names the MOS device $device in the bipolar table"
                }
                lappend records [dict merge $common [dict create polarity [dict get $names $device] \
                    geometry [list [dict get $row w_um] [dict get $row l_um]] seed [dict get $row seed] \
                    sigma_dvt_mv [dict get $row sigma_dvt_mv] sigma_dbeta_pct [dict get $row sigma_dbeta_pct] \
                    vt_v [dict get $row vt_v]]]
            } elseif {[dict exists $bipolar $device] && $file eq "bipolar_sigmas"} {
                regexp {^(k|nx)(\d+)$} [dict get $row geometry] -> what value
                lassign [dict get [dict get $bipolar $device] emitter] width length
                lappend records [dict merge $common [dict create polarity $device geometry [list $what $value] \
                    seeds [dict get $row seeds] shape [list $width [expr {$value * $length}]] \
                    sigma_dic_pct [dict get $row sigma_dic_pct]]]
            } else {
                error "$where names device '$device', which is no device of that table on $kit"
            }
        }
    }
    return $records
}

# Study of a kit whose law has no sensitivity terms: its threshold law fitted
# again with each area term times the share of a threshold shift that reaches
# the extracted VT at that geometry (the committed table of asaro-match
# shares), beside the law as it stands, at 25 C. Returns, by polarity, the
# area term of each and their held-out errors {law shared}.
proc asaro::fit::share_study {kit folder} {
    set fit [from_tables $kit $folder 25]
    set shares [asaro::sensitivity::read_shares $kit $folder]
    set result {}
    foreach polarity {nmos pmos} {
        set scan [dict get $fit scans $polarity]
        set rows [rows_of [dict get $fit sigmas] $polarity 25]
        set plain [dict get $fit devices $polarity 25 threshold law]
        set shared [judge_law $scan threshold sigma_dvt_mv $rows "" "" \
            [list apply {{shares polarity w l} {asaro::sensitivity::share $shares $polarity $w $l}} $shares $polarity]]
        set errors {}
        dict for {geometry error} [dict get $plain heldout] {
            dict set errors $geometry [list $error [dict get $shared heldout $geometry]]
        }
        dict set result $polarity [dict create form [dict get $plain form] \
            area [dict get $plain terms area value] shared_area [dict get $shared terms area value] heldout $errors]
    }
    return $result
}

# The fit of one kit from its committed sigmas, without a deck, in the form that
# kit returns: the temperatures and groups given, every device of the tables
proc asaro::fit::from_tables {kit folder temperatures {wanted {fit edge heldout}}} {
    asaro::kit::check_temperatures $kit $temperatures
    set sigmas {}
    foreach record [committed $kit $folder] {
        if {[dict get $record group] in $wanted
                && [lsearch -exact -real $temperatures [dict get $record temperature]] >= 0} {
            lappend sigmas $record
        }
    }

    set scans {}
    foreach polarity {nmos pmos} {
        dict set scans $polarity [scan $kit $polarity]
    }
    set bipolar_scans {}
    set entry [asaro::kit::get $kit]
    foreach name [concat [dict keys [dict get $entry bipolar]] [dict get $entry bipolar_scanned]] {
        dict set bipolar_scans $name [bipolar_scan $kit $name]
    }
    foreach temperature $temperatures {
        foreach device [concat nmos pmos [dict keys [dict get $entry bipolar]]] {
            rows_of $sigmas $device $temperature
        }
    }
    set sensitivities ""
    set sensitivity ""
    if {[asaro::sensitivity::needed $kit]} {
        set sensitivities [asaro::sensitivity::read $kit $folder]
        set sensitivity [list asaro::sensitivity::shifts $kit $sensitivities]
    }
    set result [dict create kit $kit temperatures $temperatures scans $scans bipolar_scans $bipolar_scans \
        sigmas $sigmas sensitivities $sensitivities]
    dict set result devices [judge_all $scans $bipolar_scans $sigmas $temperatures $sensitivity]
    return $result
}
