* Behavioural threshold comparator with a known common-mode range, for tests/benches.test.
* out switches where inp - inn passes a trip point of 1.234 mV plus 0.3217 mV for every
* volt that inn lies below 0.6 V. The slope keeps the trip point off the points of the
* bench's sweeps. Below low_edge on inn the trip point moves up by trip_shift, and above
* high_edge the supply current drops from 1 uA to 0.85 uA.

.subckt threshold_comparator vdd vss inp inn ibias out
.param low_edge=0.305 high_edge=1.265 trip_shift=5.5e-3
btrip trip vss v = 1.234e-3 + 0.3217e-3*(0.6 - v(inn,vss)) + (v(inn,vss) < low_edge ? trip_shift : 0)
bout out vss v = v(vdd,vss)/2*(1 + tanh((v(inp,inn) - v(trip,vss))/1e-3))
bsupply vdd vss i = v(inn,vss) > high_edge ? 0.85e-6 : 1e-6
rbias ibias vss 1meg
.ends threshold_comparator
