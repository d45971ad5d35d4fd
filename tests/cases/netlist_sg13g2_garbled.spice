* Extracted netlist of the sizing reader tests with a width that is no number on line 5
.subckt threshold_comparator vdd vss inp inn ibias out
X0 na inp tail tail sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.75u pre_layout=0
X1 tail inp na tail sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.75u pre_layout=0
X2 n1 inn tail tail sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=ten l=0.75u pre_layout=0
X3 tail inn n1 tail sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u
+ w=10u l=0.75u pre_layout=0
X4 tail tail tail tail sg13_lv_pmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=0.75u pre_layout=0
X5 tail ibias vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4u pre_layout=0
X6 na na vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X7 vss na na vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X8 n1 na vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X9 vss na n1 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X10 vss vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=10u pre_layout=0
X11 n2 n1 vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
Cw0 inn inp 3.94013e-15
.ends threshold_comparator
