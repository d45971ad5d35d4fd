* Model text of the made-up kit nokit, written for tests/models.test.
* The section pulls its parameters from an included file and from a second
* section, and writes its name in upper case as SG13G2 does.

.LIB nokit_tt_mm
.include "nokit_params.spice"
.lib nokit_models.spice nokit_switch

* A device without any statistical call
.subckt nokit_nmos d g s b w=1 l=1 m=1
Mnokit_nmos d g s b nokit_nmos_model w={w} l={l} m={m}
.model nokit_nmos_model nmos level=54 vth0=0.45
.ends nokit_nmos

* A threshold term through one .param, and a gauss current-factor term at three sigma
.subckt nokit_nmos_mm d g s b w=1 l=1 m=1
.param vt_mm = {nokit_switch*nokit_avt*agauss(0, 1, 1)/sqrt(w*l*m)}  $ through one .param
Mnokit_nmos_mm d g s b nokit_nmos_model w={w} l={l} m={m}
* + delvto={agauss(0, 1, 1)}
+ delvto={vt_mm}
+ mulu0={gauss(1, nokit_abeta/sqrt(w*l*m), 3)} ; three sigma
.ends nokit_nmos_mm

* A term of zero amplitude
.subckt nokit_zero d g s b w=1 l=1
Mnokit_zero d g s b nokit_nmos_model w={w} l={l} delvto='agauss(0, 0, 1)'
.ends nokit_zero

* A name that no .param defines
.subckt nokit_unknown d g s b w=1 l=1
Mnokit_unknown d g s b nokit_nmos_model w={w} l={l}
+ delvto={agauss(0, nokit_avt_nowhere/sqrt(w*l), 1)}
.ends nokit_unknown

* A Tcl command in an expression, which must never run
.subckt nokit_injected d g s b w=1 l=1
Mnokit_injected d g s b nokit_nmos_model w={w} l={l}
+ delvto={agauss(0, 1e-3, 1)*[set ::models_injected 1]}
.ends nokit_injected

* A parenthesis that is never closed
.subckt nokit_unbalanced d g s b w=1 l=1
Mnokit_unbalanced d g s b nokit_nmos_model w={w} l={l}
+ delvto={(agauss(0, 1e-3, 1)/sqrt(w*l)}
.ends nokit_unbalanced

* A bipolar device without any statistical call
.subckt nokit_npn c b e s
Qnokit_npn c b e s nokit_npn_model area=1
.model nokit_npn_model npn level=1 is=1e-17 bf=100
.ends nokit_npn

* A bipolar device whose saturation current varies in its own .model card, and
* whose current gain varies too, which is not a bipolar class term
.subckt nokit_npn_mm c b e s mult=1
.param var_is = {1 + nokit_switch*agauss(0, 0.02, 1)/sqrt(mult)}
Qnokit_npn_mm c b e s nokit_npn_mm_model
.model nokit_npn_mm_model npn level = 1
+ is = '1e-17*var_is'
+ bf = '100*(1 + agauss(0, 0.05, 1))'
.ends nokit_npn_mm
.ENDL nokit_tt_mm

.lib nokit_switch
.param nokit_switch=1
.endl nokit_switch

* A section whose include is not there
.lib nokit_broken
.include nokit_nowhere.spice
.endl nokit_broken
