package require tcltest 2.5
namespace import ::tcltest::*
package require asaro

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set fixture [file join $root tests fixtures sky130_fet_mismatch.spice]
set nokit [file join $cases nokit_models.spice]
set pdk [asaro::kit::pdk_root]
set sky130 [file join $pdk sky130A libs.tech combined sky130.lib.spice]
set sg13g2 [file join $pdk ihp-sg13g2 libs.tech ngspice models]

# True when two numbers agree within 1e-9 relative
proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

# The terms of a scan as {parameter class via} triples
proc term_list {scan} {
    lmap term [dict get $scan terms] {
        list [dict get $term parameter] [dict get $term class] [dict get $term via]
    }
}

proc classes {scan} {
    lmap class {threshold current_factor geometry bipolar} {dict get $scan $class}
}

# The SKY130 fixture

test models-1.1 {the nfet threshold term is found through swx_vth feeding delvto} -body {
    set scan [asaro::models::scan $fixture tt_mm sky130_fd_pr__nfet_01v8]
    set term [lindex [dict get $scan terms] 0]
    list [term_list $scan] [dict get $term call] [file tail [dict get $term source]]
} -result {{{delvto threshold swx_vth}} AGAUSS(0,1.0,1) sky130_fet_mismatch.spice:42}

test models-1.2 {the commented deltox and mulu0 lines are not read} -body {
    set found {}
    foreach device {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} {
        lappend found [term_list [asaro::models::scan $fixture tt_mm $device]]
    }
    set found
} -result {{{delvto threshold swx_vth}} {{delvto threshold {}}}}

test models-1.3 {the instance line is joined across the comment lines to its live delvto} -body {
    set text ""
    foreach entry [asaro::models::load $fixture tt_mm] {
        if {[string match Msky130_fd_pr__nfet_01v8* [lindex $entry 0]]} {
            set text [lindex $entry 0]
        }
    }
    list [expr {[string first "nf = \{nf\} delvto = \{swx_vth*(" $text] > 0}] [string match *deltox* $text] \
        [string match *mulu0* $text]
} -result {1 0 0}

test models-1.4 {neither SKY130 device models the current factor} -body {
    set read {}
    foreach device {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} {
        set scan [asaro::models::scan $fixture tt_mm $device]
        lappend read [classes $scan] [dict get $scan constant_current_factor]
    }
    set read
} -result {{modelled {not modelled} {not modelled} {not modelled}} {}\
    {modelled {not modelled} {not modelled} {not modelled}} {}}

test models-1.5 {the pfet is a plain area law of 5.856 mV um, the nfet is not} -body {
    set pfet [asaro::models::scan $fixture tt_mm sky130_fd_pr__pfet_01v8]
    set nfet [asaro::models::scan $fixture tt_mm sky130_fd_pr__nfet_01v8]
    list [near [dict get $pfet constant_threshold] 5.856e-3] [dict get $nfet constant_threshold]
} -result {1 {}}

# By hand at W = L = 1 um: (0.008*8/1 + 0.992) = 1.056, (0.035*7/1 + 0.965) = 1.21,
# (0.001*56/1 + 0.999) = 1.055, so 3.356e-3 * 1.056 * 1.21 * 1.055 = 4.5240e-3 V
test models-1.6 {the nfet amplitude at 1 x 1 um is the hand figure} -body {
    set scan [asaro::models::scan $fixture tt_mm sky130_fd_pr__nfet_01v8]
    set term [lindex [dict get $scan terms] 0]
    list [near [asaro::models::amplitude $scan $term 1 1] [expr {3.356e-3 * 1.056 * 1.21 * 1.055}]] \
        [near [dict get $term amplitude] 4.5240115008e-3]
} -result {1 1}

# By hand at W = 16, L = 8 um: 1.0 * (0.035*7/16 + 0.965) = 0.98031,
# (0.001*56/128 + 0.999) = 0.99944, so about 0.98 * 3.356e-3 / sqrt(128)
test models-1.7 {the nfet amplitude at 16 x 8 um keeps its geometry factors} -body {
    set scan [asaro::models::scan $fixture tt_mm sky130_fd_pr__nfet_01v8]
    set amplitude [asaro::models::amplitude $scan [lindex [dict get $scan terms] 0] 16 8]
    list [near $amplitude [expr {1.0 * 0.9803125 * 0.9994375 * 3.356e-3 / sqrt(128)}]] \
        [expr {abs($amplitude / (0.98 * 3.356e-3 / sqrt(128)) - 1) < 0.001}]
} -result {1 1}

# The kits' own files

# The .model cards of the SKY130 subckts add process terms (wint, lint and the
# junction capacitances), which the tt_mm section switches off
proc live_terms {scan} {
    set live {}
    set dead {}
    foreach term [dict get $scan terms] triple [term_list $scan] {
        if {[dict get $term amplitude] != 0} {
            lappend live $triple
        } else {
            lappend dead [lindex $triple 0]
        }
    }
    list $live $dead
}

test models-2.1 {SKY130 tt_mm: the nfet threshold through swx_vth, no current factor} -body {
    set scan [asaro::models::scan $sky130 tt_mm sky130_fd_pr__nfet_01v8]
    set term [lindex [dict get $scan terms] 0]
    list [live_terms $scan] [classes $scan] [file tail [dict get $term source]] \
        [near [dict get $term amplitude] 4.5240115008e-3]
} -result {{{{delvto threshold swx_vth}} {wint lint cjs cjsws cjswgs}}\
    {modelled {not modelled} {not modelled} {not modelled}} models_fet.spice:10041 1}

test models-2.2 {SKY130 tt_mm: the pfet threshold on the instance line, no current factor} -body {
    set scan [asaro::models::scan $sky130 tt_mm sky130_fd_pr__pfet_01v8]
    list [live_terms $scan] [classes $scan] [near [dict get $scan constant_threshold] 5.856e-3] \
        [dict get $scan constant_current_factor]
} -result {{{{delvto threshold {}}} {wint lint cjs cjsws cjswgs}}\
    {modelled {not modelled} {not modelled} {not modelled}} 1 {}}

test models-2.3 {SG13G2 mos_tt_mismatch: sg13_lv_nmos, each term once for six branches} -body {
    set scan [asaro::models::scan [file join $sg13g2 cornerMOSlv.lib] mos_tt_mismatch sg13_lv_nmos]
    list [term_list $scan] [classes $scan] [dict get $scan scale] \
        [lmap term [dict get $scan terms] {llength [dict get $term sources]}] \
        [near [dict get $scan constant_threshold] 3.9e-3] \
        [near [dict get $scan constant_current_factor] 0.005]
} -result {{{w geometry {}} {l geometry {}} {delvto threshold {}} {factuo current_factor {}}}\
    {modelled modelled modelled {not modelled}} u {6 6 6 6} 1 1}

test models-2.4 {SG13G2 mos_tt_mismatch: sg13_lv_pmos constants} -body {
    set scan [asaro::models::scan [file join $sg13g2 cornerMOSlv.lib] mos_tt_mismatch sg13_lv_pmos]
    list [classes $scan] [near [dict get $scan constant_threshold] 2.2e-3] \
        [near [dict get $scan constant_current_factor] 0.0033] \
        [file tail [dict get [lindex [dict get $scan terms] 2] source]]
} -result {{modelled modelled modelled {not modelled}} 1 1 sg13g2_moslv_mod_mismatch.lib:173}

# The kit's sizes are in metres: 2 x 2 um is 4 um2, so 3.9 mV um / 2 um
test models-2.5 {SG13G2 amplitudes take um and reach the instance in metres} -body {
    set scan [asaro::models::scan [file join $sg13g2 cornerMOSlv.lib] mos_tt_mismatch sg13_lv_nmos u]
    set terms [dict get $scan terms]
    list [near [asaro::models::amplitude $scan [lindex $terms 2] 2 2] 1.95e-3] \
        [near [asaro::models::amplitude $scan [lindex $terms 0] 2 2] 4e-9] \
        [near [asaro::models::amplitude $scan [lindex $terms 1] 10 5] 2e-9]
} -result {1 1 1}

test models-2.6 {SG13G2 hbt_typ_mismatch: npn13G2 varies its area through qarea} -body {
    set scan [asaro::models::scan [file join $sg13g2 cornerHBT.lib] hbt_typ_mismatch npn13G2]
    set term [lindex [dict get $scan terms] 0]
    list [term_list $scan] [classes $scan] [dict get $term call] [near [dict get $term amplitude] 0.1]
} -result {{{area bipolar qarea}} {{not modelled} {not modelled} {not modelled} modelled}\
    {agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))} 1}

test models-2.7 {SKY130 tt_mm: the npn saturation current varies in the .model card of its subckt} -body {
    set scan [asaro::models::scan $sky130 tt_mm sky130_fd_pr__npn_05v5_W1p00L1p00]
    set found {}
    foreach term [dict get $scan terms] {
        if {[dict get $term class] eq "bipolar" && [dict get $term amplitude] != 0} {
            lappend found [dict get $term parameter] [dict get $term card] [dict get $term via]
        }
    }
    list $found [classes $scan] [near [dict get $scan relative_bipolar] 4.74e-3]
} -result {{is model var_is} {{not modelled} {not modelled} {not modelled} modelled} 1}

# 1.58 x sw_mm_npn_is (0.3 percent) on the 1 x 1 um npn, 0.13 x 1.662 percent on the 3.4 x 3.4 um pnp
test models-2.8 {SKY130 bipolar spreads agree with the kit's switches by hand} -body {
    list [near [dict get [asaro::models::scan $sky130 tt_mm sky130_fd_pr__pnp_05v5_W3p40L3p40]         relative_bipolar] 2.1606e-3] [near [dict get [asaro::models::scan $sky130 tt_mm         sky130_fd_pr__npn_05v5_W1p00L2p00] relative_bipolar] 3.6e-3]
} -result {1 1}

test models-2.9 {SG13G2 pnpMPA has no statistical term and reads not modelled} -body {
    set scan [asaro::models::scan [file join $sg13g2 cornerHBT.lib] hbt_typ_mismatch pnpMPA]
    list [term_list $scan] [dict get $scan bipolar] [dict get $scan relative_bipolar]
} -result {{} {not modelled} {}}

test models-2.10 {npn13G2 varies by 10 percent a device} -body {
    set scan [asaro::models::scan [file join $sg13g2 cornerHBT.lib] hbt_typ_mismatch npn13G2]
    near [dict get $scan relative_bipolar] 0.1
} -result 1

# Written cases of the kit nokit

test models-3.1 {a device without a statistical call models nothing} -body {
    set scan [asaro::models::scan $nokit nokit_tt_mm nokit_nmos]
    list [dict get $scan terms] [classes $scan] [dict get $scan constant_threshold] \
        [dict get $scan constant_current_factor]
} -result {{} {{not modelled} {not modelled} {not modelled} {not modelled}} {} {}}

test models-3.6 {a bipolar device without a statistical call reads not modelled} -body {
    set scan [asaro::models::scan $nokit nokit_tt_mm nokit_npn]
    list [dict get $scan terms] [dict get $scan bipolar] [dict get $scan relative_bipolar]
} -result {{} {not modelled} {}}

test models-3.7 {a .model card term feeds the bipolar class, its gain term another} -body {
    set scan [asaro::models::scan $nokit nokit_tt_mm nokit_npn_mm]
    list [term_list $scan] [dict get $scan bipolar] [near [dict get $scan relative_bipolar] 0.02]
} -result {{{is bipolar var_is} {bf other {}}} modelled 1}

test models-3.2 {a term of zero amplitude reads not modelled, never 0} -body {
    set scan [asaro::models::scan $nokit nokit_tt_mm nokit_zero]
    list [term_list $scan] [dict get [lindex [dict get $scan terms] 0] amplitude] \
        [dict get $scan threshold] [dict get $scan constant_threshold]
} -result {{{delvto threshold {}}} 0.0 {not modelled} {}}

# nokit_avt = 4e-3 comes from the included file and nokit_switch = 1 from a second section
test models-3.3 {names resolve through an .include and a .lib reference} -body {
    set scan [asaro::models::scan $nokit nokit_tt_mm nokit_nmos_mm]
    list [term_list $scan] [near [dict get $scan constant_threshold] 4e-3] \
        [dict get $scan globals]
} -result {{{delvto threshold vt_mm} {mulu0 current_factor {}}} 1\
    {nokit_abeta 0.03 nokit_avt 4e-3 nokit_switch 1}}

# gauss(1, 0.03/sqrt(W L), 3) moves by 0.03/3 = 1 percent of 1 at 1 x 1 um
test models-3.4 {a gauss call is relative and divided by its sigma argument} -body {
    set scan [asaro::models::scan $nokit nokit_tt_mm nokit_nmos_mm]
    list [near [asaro::models::amplitude $scan [lindex [dict get $scan terms] 1] 4 1] 0.005] \
        [near [dict get $scan constant_current_factor] 0.01]
} -result {1 1}

test models-3.5 {comments after " ;" and "\$ " are dropped, and each line knows its source} -body {
    set found {}
    foreach entry [asaro::models::load $nokit nokit_tt_mm] {
        if {[string match Mnokit_nmos_mm* [lindex $entry 0]]} {
            set found [list [lindex $entry 0] \
                [lmap {offset source} [lindex $entry 1] {file tail $source}]]
        }
    }
    set found
} -result {{Mnokit_nmos_mm d g s b nokit_nmos_model w={w} l={l} m={m} delvto={vt_mm} mulu0={gauss(1, nokit_abeta/sqrt(w*l*m), 3)}}\
    {nokit_models.spice:18 nokit_models.spice:20 nokit_models.spice:21}}

# Errors

test models-4.1 {a missing model file is an error naming its path} -body {
    asaro::models::scan [file join $cases nokit_missing.spice] nokit_tt_mm nokit_nmos
} -returnCodes error -match glob -result {model file */tests/cases/nokit_missing.spice does not exist}

test models-4.2 {a missing included file is an error naming its path} -body {
    asaro::models::load $nokit nokit_broken
} -returnCodes error -match glob -result {model file */tests/cases/nokit_nowhere.spice does not exist}

test models-4.3 {a section that is not in the file names the section and the file} -body {
    asaro::models::scan $nokit nokit_ss_mm nokit_nmos
} -returnCodes error -match glob -result {section 'nokit_ss_mm' is not in */tests/cases/nokit_models.spice}

test models-4.4 {a device that is not in the section names the device and the section} -body {
    asaro::models::scan $nokit nokit_tt_mm nokit_pmos
} -returnCodes error -match glob -result {device nokit_pmos is not in section 'nokit_tt_mm' of */nokit_models.spice}

test models-4.5 {a name that nothing defines is an error naming it} -body {
    asaro::models::scan $nokit nokit_tt_mm nokit_unknown
} -returnCodes error -match glob -result {nokit_unknown: the delvto term at */nokit_models.spice:32: cannot resolve the name 'nokit_avt_nowhere'}

test models-4.6 {an amplitude whose global is gone names the missing name} -body {
    set scan [asaro::models::scan $nokit nokit_tt_mm nokit_nmos_mm]
    dict unset scan globals nokit_avt
    asaro::models::amplitude $scan [lindex [dict get $scan terms] 0] 1 1
} -returnCodes error -result {cannot resolve the name 'nokit_avt'}

test models-4.7 {a Tcl command in an expression is refused and never runs} -body {
    unset -nocomplain ::models_injected
    list [catch {asaro::models::scan $nokit nokit_tt_mm nokit_injected} message] \
        [string match {nokit_injected: the delvto term at *nokit_models.spice:38: *} $message] \
        [string range $message [string first garbled $message] end] [info exists ::models_injected]
} -result {1 1 {garbled expression '{agauss(0, 1e-3, 1)*[set ::models_injected 1]}': unexpected '['} 0}

test models-4.8 {an unbalanced parenthesis is refused} -body {
    asaro::models::scan $nokit nokit_tt_mm nokit_unbalanced
} -returnCodes error -match glob -result {nokit_unbalanced: the delvto term at *: garbled expression '{(agauss(0, 1e-3, 1)/sqrt(w*l)}': unbalanced parentheses}

test models-4.9 {an instance size must be a positive number} -body {
    set scan [asaro::models::scan $fixture tt_mm sky130_fd_pr__pfet_01v8]
    asaro::models::amplitude $scan [lindex [dict get $scan terms] 0] 0 1
} -returnCodes error -result {instance W must be a positive number of um, not '0'}

cleanupTests
