v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 1 {name=p2 lab=DET}
C {iopin.sym} -400 -220 0 1 {name=p3 lab=GATE}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=48u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=DET}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=GATE}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {initial-on trigger, 48/0.13 um: carries a powered zap alone once the pull-down is off} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1
model=cap_cmim
w=37e-6
l=37e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=GATE}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=VDD}
T {2 pF to vdd: lifts GATE in the first nanosecond of a fast edge} 30 190 0 0 0.2 0.2 {}
