v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 1 {name=p2 lab=RELB}
C {iopin.sym} -400 -220 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 -200 0 0 {name=R1
w=0.5e-6
l=615e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -230 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 0 -170 0 0 {name=l5 lab=POR}
T {615 um: 2.0 Mohm at tt, tau 5 us with C1} 20 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=40.8e-6
l=40.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l6 lab=POR}
C {lab_pin.sym} 0 30 0 0 {name=l7 lab=VSS}
T {2.5 pF: release tau with R1} 20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -240 0 0 {name=M4
l=1.2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -270 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 380 -240 0 0 {name=l9 lab=POR}
C {lab_pin.sym} 420 -210 0 1 {name=l10 lab=Y}
C {lab_pin.sym} 420 -240 0 1 {name=l11 lab=VDD}
T {1/1.2 um: crowbar under 7 uA at the falling trip} 480 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=M5
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -150 0 1 {name=l12 lab=Y}
C {lab_pin.sym} 380 -120 0 0 {name=l13 lab=POR}
C {lab_pin.sym} 420 -90 0 1 {name=l14 lab=RELB}
C {lab_pin.sym} 420 -120 0 1 {name=l15 lab=VDD}
T {narrow: its channel to POR loads RELB on a fast edge} 480 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l16 lab=RELB}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=POR}
C {lab_pin.sym} 420 30 0 1 {name=l18 lab=X}
C {lab_pin.sym} 420 0 0 1 {name=l19 lab=VSS}
T {small drain on RELB} 480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=M1
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 90 0 1 {name=l20 lab=X}
C {lab_pin.sym} 380 120 0 0 {name=l21 lab=POR}
C {lab_pin.sym} 420 150 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 420 120 0 1 {name=l23 lab=VSS}
T {0.15/2 um: crowbar under 6 uA at the rising trip} 480 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -180 0 0 {name=M6
l=0.36u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -210 0 1 {name=l24 lab=Y}
C {lab_pin.sym} 880 -180 0 0 {name=l25 lab=RELB}
C {lab_pin.sym} 920 -150 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 920 -180 0 1 {name=l27 lab=VDD}
T {falling trip near 0.4 vdd, short to keep RELB light} 980 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=M3
l=0.25u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 30 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 880 60 0 0 {name=l29 lab=RELB}
C {lab_pin.sym} 920 90 0 1 {name=l30 lab=X}
C {lab_pin.sym} 920 60 0 1 {name=l31 lab=VSS}
T {eight times M1: rising trip near 0.7 vdd} 980 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 280 0 0 {name=C2
model=cap_cmim
w=11e-6
l=11e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 250 0 0 {name=l32 lab=RELB}
C {lab_pin.sym} 900 310 0 0 {name=l33 lab=VDD}
T {0.18 pF: RELB follows a 1.8 ns edge that the long pmos stack cannot} 920 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M10
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 170 0 1 {name=l52 lab=POR}
C {lab_pin.sym} 1380 200 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1420 230 0 1 {name=l54 lab=LOSS}
C {lab_pin.sym} 1420 200 0 1 {name=l55 lab=POR}
T {supply collapse: on once vdd falls a threshold below POR, powered by the POR charge itself,
so a rail that sags slowly is reset as surely as one that is shorted; well on POR} 1480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 350 0 0 {name=M11
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 320 0 1 {name=l56 lab=LOSS}
C {lab_pin.sym} 1380 350 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1420 380 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1420 350 0 1 {name=l59 lab=VSS}
T {holds LOSS low while powered} 1480 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 350 0 0 {name=M12
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 320 0 1 {name=l60 lab=POR}
C {lab_pin.sym} 1780 350 0 0 {name=l61 lab=LOSS}
C {lab_pin.sym} 1820 380 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1820 350 0 1 {name=l63 lab=VSS}
T {empties POR after a collapse, so the next power-up starts unreleased
slow, so a 20 ns dip of a powered rail barely moves POR} 1900 330 0 0 0.2 0.2 {}
