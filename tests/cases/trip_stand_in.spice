* Behavioural threshold comparator with a known trip point, for tests/benches.test.
* out rises through half the supply where inp - inn passes trip, over a tanh of 0.1 mV,
* and falls there instead with sense = -1.

.subckt threshold_comparator vdd vss inp inn ibias out
.param trip=3.217e-3 sense=1
bout out vss v = v(vdd,vss)/2*(1 + tanh(sense*(v(inp,inn) - trip)/0.1e-3))
bsupply vdd vss i = 0.7e-6
rbias ibias vss 1meg
.ends threshold_comparator
