v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 -160 0 1 {name=p2 lab=DET}
C {iopin.sym} -200 -120 0 1 {name=p3 lab=GATE}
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
T {48 um in 8 fingers: gate tracks vdd on a 1.8 ns edge at ss_hot} 120 -20 0 0 0.2 0.2 {}
T {minimum length for drive, leakage sunk by the bleed} 120 10 0 0 0.2 0.2 {}
