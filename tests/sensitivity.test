package require tcltest 2.5
namespace import ::tcltest::*
package require asaro

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sensitivities]

proc committed {} {
    global root sensitivity_table
    if {![info exists sensitivity_table]} {
        set sensitivity_table [asaro::sensitivity::read sg13g2 [file join $root results matching]]
    }
    return $sensitivity_table
}

# The propagated law of one SG13G2 device and class at 25 C with the pair
# constant of the kit's own text as its area term, and no fitted term
proc kit_law {polarity class} {
    set scan [asaro::fit::scan sg13g2 $polarity]
    set scale [expr {$class eq "threshold" ? 1000.0 : 100.0}]
    set area [expr {sqrt(2.0) * [dict get $scan constant_$class] * $scale}]
    return [dict create form propagated edges {} coefficients [dict create area $area] \
        sensitivities [list asaro::sensitivity::shifts sg13g2 [committed] $polarity $class 25]]
}

# Sensitivities on the nominal model

# Beta of a long wide device follows its drawn size, 1/W and -1/L: at 8 x 8 um
# that is 100 %/8000 nm = 0.0125 %/nm. VT barely moves with L there, against
# the roll-off of 1.6 mV/nm at 16 x 0.15 um, and at 0.15 um only part of a
# factuo draw reaches beta.
test sensitivity-1.1 {beta follows 1/W and 1/L on a long wide device, and VT moves with L only at short L} -body {
    lassign [asaro::sensitivity::measure sg13g2 {{nmos 8 8 1 25} {nmos 16 0.15 2 25}}] long short
    set hand [expr {100.0 / 8000.0}]
    list [expr {abs([dict get $long s_beta_w_pct_nm] / $hand - 1) < 0.1}] \
        [expr {abs([dict get $long s_beta_l_pct_nm] / -$hand - 1) < 0.1}] \
        [expr {abs([dict get $long s_vt_l_mv_nm]) < 0.01}] [expr {[dict get $short s_vt_l_mv_nm] < -1.0}] \
        [expr {abs([dict get $long s_vt_area] - 1) < 0.01}] [expr {[dict get $long s_beta_area] > 0.95}] \
        [expr {[dict get $short s_beta_area] < 0.85}]
} -result {1 1 1 1 1 1 1}

# One instance of 160 um in 16 fingers takes one W draw on the whole width. Its
# own deck moves beta by only 2.5e-5 with that draw, which eight printed digits
# resolve to about 1e-3, so the bound is 0.5 percent.
test sensitivity-1.2 {an instance in fingers agrees with its one-finger row, the W slope divided by the fingers} -body {
    set direct [lindex [asaro::sensitivity::measure sg13g2 {{pmos 160 0.75 16 25}}] 0]
    set derived [asaro::sensitivity::row [committed] pmos 160 0.75 16 25]
    set found {}
    foreach figure {s_beta_w_pct_nm s_beta_l_pct_nm s_vt_l_mv_nm s_vt_area s_beta_area} {
        lappend found [expr {abs([dict get $derived $figure] / [dict get $direct $figure] - 1) < 5e-3 ? 1 : $figure}]
    }
    set found
} -result {1 1 1 1 1}

test sensitivity-1.3 {a kit whose text draws no W or L has no propagated law} -body {
    list [asaro::sensitivity::needed sky130] [asaro::sensitivity::needed sg13g2] \
        [catch {asaro::sensitivity::drawn sky130 nmos} message] $message
} -result {0 1 1 {the model text of sky130_fd_pr__nfet_01v8 on sky130 draws no W term, so its law cannot be propagated}}

# The law

# With no W and L shift the law is the area law, A S_A/sqrt(W L): 5/sqrt(8) =
# 1.76777 and half that at S_A = 0.5. Shifts of 0.3 and 0.4 add 2 (0.09 + 0.16) =
# 0.5 to the variance of one instance: sqrt(3.125 + 0.5) = 1.90394. Sixteen
# instances keep the area term and take 1/16 of the rest: sqrt(3.125 + 0.03125).
test sensitivity-2.1 {the law with its sensitivity terms at zero is the area law, and its shifts add twice} -body {
    set found {}
    foreach {share width length} {1.0 0 0 0.5 0 0 1.0 0.3 0.4} {
        set law [dict create form propagated edges {} coefficients {area 5.0} \
            sensitivities [list apply {{share width length w l fingers} {
                dict create area $share width $width length $length
            }} $share $width $length]]
        lappend found [format %.5f [asaro::fit::law_sigma $law 4 2]]
    }
    lappend found [format %.5f [asaro::fit::law_sigma $law 4 2 16]] \
        [format %.5f [expr {5.0 / sqrt(8.0)}]] [format %.5f [expr {sqrt(3.125 + 0.03125)}]]
} -result {1.76777 0.88388 1.90394 1.77658 1.76777 1.77658}

# By hand: variance = 1 + 2 x with a known part of 1 gives 2 exactly
test sensitivity-2.2 {a regression with a known part of each variance fits the rest} -body {
    set fit [asaro::fit::regress_terms {{3 1} {5 2} {9 4}} {400 400 400} {1 1 1}]
    list [format %.6f [lindex [dict get $fit values] 0]] \
        [catch {asaro::fit::regress_terms {{3 1} {5 2} {9 4}} {400 400 400} {1 -1 1}} message] $message \
        [catch {asaro::fit::regress_terms {{3 1} {5 2} {9 4}} {400 400 400} {1 1}} message] $message
} -result {2.000000 1 {a regression offset must be a number of zero or above, not '-1'} 1 {a regression of 3 rows needs 3 offsets, not 2}}

# The pair of the SG13G2 block, pmos 160/0.75 um, beta: A = sqrt(2) x 0.33 =
# 0.4667 %um and S_A = 0.9438 give 0.0402 %, and the L draw of one instance in
# 16 fingers sqrt(2) x 0.1280 %/nm x 2 nm = 0.3621 %, so 0.364 % in all. As
# sixteen instances of 10/0.75 um the L and W draws average out by 4: sqrt(0.0402^2
# + 0.0905^2 + 0.0138^2) = 0.100 %.
test sensitivity-2.3 {the SG13G2 pair's beta mismatch in one instance of 16 fingers and in sixteen instances} -body {
    set law [kit_law pmos current_factor]
    list [format %.3f [asaro::fit::law_sigma $law 160 0.75]] [format %.3f [asaro::fit::law_sigma $law 160 0.75 16]]
} -result {0.364 0.100}

# Against the Monte Carlo, with the kit's constants and no fitted term. The
# narrow short nmos at 0.6 x 0.16 um is a held-out geometry of make fit, and the
# pair in one instance of 16 fingers is the deck that the sizing tool checks its
# law with. Without the factor 2 of the W and L draws the pair's beta falls to
# 0.259 %, 25 percent under the deck, so a lost factor fails.
test sensitivity-3.1 {the law from the kit's constants alone within 15 percent of 400 pairs where W or L dominates} -body {
    set found {}
    set record ""
    foreach row [lindex [asaro::report::read_csv [file join $root results matching sg13g2_sigmas.csv]] 1] {
        if {[dict get $row device] eq "sg13_lv_nmos" && [dict get $row w_um] == 0.6 && [dict get $row l_um] == 0.16
                && [dict get $row temperature_c] == 25} {
            set record $row
        }
    }
    foreach {class field} {threshold sigma_dvt_mv current_factor sigma_dbeta_pct} {
        set law [kit_law nmos $class]
        set error [asaro::fit::error_of [asaro::fit::law_sigma $law 0.6 0.16] [dict get $record $field]]
        lappend found [expr {abs($error) <= 15 ? "ok" : [format "nmos 0.6x0.16 %s %+.1f%%" $class $error]}]
    }

    set seed [expr {[asaro::pairs::seed 1 pmos 160 0.75] + 30000}]
    set deck [lindex [asaro::fit::measure [list [list sg13g2 pmos {160 0.75} 25 400 $seed]]] 0]
    foreach {class field} {threshold sigma_dvt_mv current_factor sigma_dbeta_pct} {
        set law [kit_law pmos $class]
        set error [asaro::fit::error_of [asaro::fit::law_sigma $law 160 0.75] [dict get $deck $field]]
        lappend found [expr {abs($error) <= 15 ? "ok" : [format "pmos 160x0.75 %s %+.1f%%" $class $error]}]
    }

    set shifts [asaro::sensitivity::shifts sg13g2 [committed] pmos current_factor 25 160 0.75]
    set halved [expr {sqrt(([dict get $law coefficients area] * [dict get $shifts area]) ** 2 / 120.0
                           + [dict get $shifts width] ** 2 + [dict get $shifts length] ** 2)}]
    lappend found [expr {abs([asaro::fit::error_of $halved [dict get $deck sigma_dbeta_pct]]) > 15}]
} -result {ok ok ok ok 1}

# The committed table

test sensitivity-4.1 {the committed table of make fit is read, and a two-row table too} -body {
    list [expr {[dict size [committed]] > 800}] \
        [dict size [asaro::sensitivity::read sg13g2 [file join $cases good]]] \
        [dict get [asaro::sensitivity::row [committed] nmos 8 8 1 25] sigma_l_nm]
} -result {1 2 2}

test sensitivity-4.2 {a garbled, short, repeated or foreign table and a missing one are refused with their line} -body {
    set found {}
    foreach name {garbled no_column twice other_kit missing} {
        catch {asaro::sensitivity::read sg13g2 [file join $cases $name]} message
        lappend found [string map [list [file join $cases $name] CASE] $message]
    }
    join $found \n
} -result {line 4 of CASE/sg13g2_sensitivities.csv has s_beta_l_pct_nm '-0.0124x4381', which is not a valid value there
line 3 of CASE/sg13g2_sensitivities.csv has no column s_beta_area
line 5 of CASE/sg13g2_sensitivities.csv gives sg13_lv_pmos at 10 x 0.75 um in 1 fingers and 25 C again
line 3 of CASE/sg13g2_sensitivities.csv holds kit 'sky130', not sg13g2
sensitivities: cannot read CASE/sg13g2_sensitivities.csv: run make fit first}

test sensitivity-4.3 {a geometry that the table lacks is refused, in one finger and in several} -body {
    set table [asaro::sensitivity::read sg13g2 [file join $cases good]]
    list [catch {asaro::sensitivity::row $table nmos 7 8 1 25} message] $message \
        [catch {asaro::sensitivity::row $table pmos 30 0.75 2 25} message] $message \
        [format %.6g [dict get [asaro::sensitivity::row $table pmos 20 0.75 2 25] s_beta_w_pct_nm]]
} -result {1 {the sensitivity table has no nmos at 7 x 8 um in 1 fingers and 25 C, nor one finger of it: run make fit} 1 {the sensitivity table has no pmos at 30 x 0.75 um in 2 fingers and 25 C, nor one finger of it: run make fit} 0.00488677}

# The study of the threshold shares on SKY130

test sensitivity-5.1 {a threshold shift reaches less of the SKY130 pfet's VT at 0.6 x 0.16 um, and the shares mend its held-out miss} -body {
    set folder [file join $root results matching]
    set shares [asaro::sensitivity::read_shares sky130 $folder]
    set study [asaro::fit::share_study sky130 $folder]
    lassign [dict get $study pmos heldout 0.6x0.16] plain shared
    list [expr {[asaro::sensitivity::share $shares pmos 0.6 0.16] < 0.9}] \
        [expr {[asaro::sensitivity::share $shares pmos 3 3] > 0.97}] [expr {$plain > 15}] [expr {abs($shared) <= 15}]
} -result {1 1 1 1}

# The shares come from a deck of their own, so one is simulated again and one
# is held to the threshold share of the full sensitivity deck on SG13G2
test sensitivity-5.3 {a committed share simulated again, and the share deck against the sensitivity deck} -body {
    set again [lindex [asaro::sensitivity::shares sky130 25 "" {{pmos 0.6 0.16}}] 0]
    set committed [asaro::sensitivity::share [asaro::sensitivity::read_shares sky130 [file join $root results matching]] \
        pmos 0.6 0.16]
    set other [lindex [asaro::sensitivity::shares sg13g2 25 "" {{nmos 8 0.18}}] 0]
    set full [dict get [asaro::sensitivity::row [committed] nmos 8 0.18 1 25] s_vt_area]
    list [expr {abs([dict get $again s_vt_area] / $committed - 1) < 1e-4}] \
        [expr {abs([dict get $other s_vt_area] / $full - 1) < 1e-4}]
} -result {1 1}

test sensitivity-5.2 {a garbled or missing share table and a geometry it lacks are refused} -body {
    set folder [file join $cases .. shares garbled]
    list [catch {asaro::sensitivity::read_shares sky130 $folder} message] \
        [string match {line 3 of *sky130_threshold_shares.csv has s_vt_area '0.97x3', which is not a valid value there} $message] \
        [catch {asaro::sensitivity::read_shares sg13g2 $folder} message] \
        [string match {threshold shares: cannot read *} $message] \
        [catch {asaro::sensitivity::share [asaro::sensitivity::read_shares sky130 [file join $root results matching]] pmos 7 7} message] \
        $message
} -result {1 1 1 1 1 {the threshold shares have no pmos at 7 x 7 um: run bin/asaro-match shares}}

cleanupTests
