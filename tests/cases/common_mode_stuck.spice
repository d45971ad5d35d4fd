* Behavioural threshold comparator whose output never leaves half the supply, for tests/benches.test.

.subckt threshold_comparator vdd vss inp inn ibias out
bout out vss v = v(vdd,vss)/2
bsupply vdd vss i = 1e-6
rbias ibias vss 1meg
.ends threshold_comparator
