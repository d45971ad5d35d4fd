v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {threshold_comparator.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -70 0 0 {name=l1 lab=supply}
C {lab_pin.sym} 0 70 0 0 {name=l2 lab=ground}
C {lab_pin.sym} -80 -20 0 0 {name=l3 lab=plus}
C {lab_pin.sym} -80 0 0 0 {name=l4 lab=minus}
C {lab_pin.sym} -80 20 0 0 {name=l5 lab=bias}
C {lab_pin.sym} 80 0 0 1 {name=l6 lab=result}
