v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 1 {name=p2 lab=GATE}
C {iopin.sym} -400 -220 0 1 {name=p3 lab=RELB}
C {iopin.sym} -400 -180 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=GATE}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=KB}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
T {standing pull-down, weak so the trigger wins on a powered edge} 100 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M4
l=0.25u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=KB}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=GATE}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VDD}
T {feedback, 6 um: holds gate near vdd against the bleed at ss_hot} 100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R1
w=0.5e-6
l=58e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 170 0 0 {name=l9 lab=GATE}
C {lab_pin.sym} 600 230 0 0 {name=l10 lab=VSS}
T {30 kohm bleed: holds gate below the pull-down threshold at power-up} 630 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l12 lab=GATE}
C {lab_pin.sym} 20 -270 0 1 {name=l13 lab=KB}
C {lab_pin.sym} 20 -300 0 1 {name=l14 lab=VDD}
T {keeper p, strong: the latch sets only once gate is near vdd, even in weak inversion} 100 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M3
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -190 0 1 {name=l15 lab=KB}
C {lab_pin.sym} -20 -160 0 0 {name=l16 lab=GATE}
C {lab_pin.sym} 20 -130 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 20 -160 0 1 {name=l18 lab=VSS}
T {keeper n, weak: the clear device always wins} 100 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -330 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l20 lab=RELB}
C {lab_pin.sym} 620 -270 0 1 {name=l21 lab=KB}
C {lab_pin.sym} 620 -300 0 1 {name=l22 lab=VDD}
T {clear, short so it holds kb high against the keeper n} 700 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=C1
model=cap_cmim
w=5.7e-6
l=5.7e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l23 lab=KB}
C {lab_pin.sym} 600 -70 0 0 {name=l24 lab=VDD}
T {50 ff: kb rises with vdd at power-up} 630 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 70 0 1 {name=l25 lab=GATE}
C {lab_pin.sym} 980 100 0 0 {name=l26 lab=RELB}
C {lab_pin.sym} 1020 130 0 1 {name=l27 lab=STACK}
C {lab_pin.sym} 1020 100 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=M7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 220 0 1 {name=l29 lab=STACK}
C {lab_pin.sym} 980 250 0 0 {name=l30 lab=KB}
C {lab_pin.sym} 1020 280 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1020 250 0 1 {name=l32 lab=VSS}
T {power-up pull-down: strong until the release or a set latch turns it off
sinks the trigger current at the detector lag of a fast supply ramp} 1100 160 0 0 0.2 0.2 {}
