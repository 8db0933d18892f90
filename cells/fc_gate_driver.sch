v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 1 {name=p2 lab=DET}
C {iopin.sym} -400 -220 0 1 {name=p3 lab=GATE}
C {iopin.sym} -400 -180 0 1 {name=p4 lab=RELB}
C {iopin.sym} -400 -140 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=KB}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {keeper p, strong: the latch sets only once gate is near vdd, even in weak inversion} 80 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M3
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -190 0 1 {name=l5 lab=SET}
C {lab_pin.sym} -20 -160 0 0 {name=l6 lab=GATE}
C {lab_pin.sym} 20 -130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -160 0 1 {name=l8 lab=VSS}
T {keeper n, weak: the clear device always wins} 80 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=M8
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 1 {name=l9 lab=KB}
C {lab_pin.sym} -20 -20 0 0 {name=l10 lab=ARM}
C {lab_pin.sym} 20 10 0 1 {name=l11 lab=SET}
C {lab_pin.sym} 20 -20 0 1 {name=l12 lab=VSS}
T {set armed only while DET is low, so a powered rail never latches} 80 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M9
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 0 1 {name=l13 lab=KB}
C {lab_pin.sym} -20 120 0 0 {name=l14 lab=KBN}
C {lab_pin.sym} 20 150 0 1 {name=l15 lab=SET}
C {lab_pin.sym} 20 120 0 1 {name=l16 lab=VSS}
T {holds a set latch once DET has recovered} 80 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M4
l=0.25u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=KB}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=GATE}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VDD}
T {feedback, 6 um: holds gate near vdd against the bleed at ss_hot} 80 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -330 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l22 lab=RELB}
C {lab_pin.sym} 620 -270 0 1 {name=l23 lab=KB}
C {lab_pin.sym} 620 -300 0 1 {name=l24 lab=VDD}
T {clear, short so it holds kb high against the keeper n} 680 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -160 0 0 {name=C1
model=cap_cmim
w=5.7e-6
l=5.7e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 -190 0 0 {name=l25 lab=KB}
C {lab_pin.sym} 600 -130 0 0 {name=l26 lab=VDD}
T {50 fF: kb rises with vdd at power-up} 630 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -20 0 0 {name=M10
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -50 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 580 -20 0 0 {name=l28 lab=KB}
C {lab_pin.sym} 620 10 0 1 {name=l29 lab=KBN}
C {lab_pin.sym} 620 -20 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=M11
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 90 0 1 {name=l31 lab=KBN}
C {lab_pin.sym} 580 120 0 0 {name=l32 lab=KB}
C {lab_pin.sym} 620 150 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 620 120 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M12
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -330 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l36 lab=DET}
C {lab_pin.sym} 1220 -270 0 1 {name=l37 lab=ARM}
C {lab_pin.sym} 1220 -300 0 1 {name=l38 lab=VDD}
T {long: arm falls once DET passes an nmos threshold} 1280 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -160 0 0 {name=M13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -190 0 1 {name=l39 lab=ARM}
C {lab_pin.sym} 1180 -160 0 0 {name=l40 lab=DET}
C {lab_pin.sym} 1220 -130 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1220 -160 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1200 -20 0 0 {name=R2
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -50 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1200 10 0 0 {name=l44 lab=SENSE}
T {160 kohm with C2: 30 ns, so a 1 us ramp leaves 40 mV} 1230 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 120 0 0 {name=C2
model=cap_cmim
w=11.5e-6
l=11.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 90 0 0 {name=l45 lab=SENSE}
C {lab_pin.sym} 1200 150 0 0 {name=l46 lab=VSS}
T {0.2 pF} 1230 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=M14
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -330 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1780 -300 0 0 {name=l48 lab=SENSE}
C {lab_pin.sym} 1820 -270 0 1 {name=l49 lab=HOLD}
C {lab_pin.sym} 1820 -300 0 1 {name=l50 lab=VDD}
T {edge sense: charges HOLD within a nanosecond of a fast edge} 1880 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -160 0 0 {name=C3
model=cap_cmim
w=18e-6
l=18e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1800 -190 0 0 {name=l51 lab=HOLD}
C {lab_pin.sym} 1800 -130 0 0 {name=l52 lab=VSS}
T {0.5 pF: slow to charge from the sense leakage of a ramp} 1830 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -20 0 0 {name=M15
l=100u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -50 0 1 {name=l53 lab=HOLD}
C {lab_pin.sym} 1780 -20 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1820 10 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1820 -20 0 1 {name=l56 lab=VSS}
T {100 um: empties HOLD in about 1 us, the tail of an HBM discharge} 1880 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 120 0 0 {name=M16
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 90 0 1 {name=l57 lab=HOLD}
C {lab_pin.sym} 1780 120 0 0 {name=l58 lab=PD}
C {lab_pin.sym} 1820 150 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1820 120 0 1 {name=l60 lab=VSS}
T {keeps HOLD empty while the pull-down is enabled, so a ramp cannot creep it up} 1880 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=M17
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -330 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 2380 -300 0 0 {name=l62 lab=HOLD}
C {lab_pin.sym} 2420 -270 0 1 {name=l63 lab=PDA}
C {lab_pin.sym} 2420 -300 0 1 {name=l64 lab=VDD}
T {weak pull-ups: HOLD wins from an nmos threshold} 2480 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -160 0 0 {name=M18
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -190 0 1 {name=l65 lab=PDA}
C {lab_pin.sym} 2380 -160 0 0 {name=l66 lab=KBN}
C {lab_pin.sym} 2420 -130 0 1 {name=l67 lab=PD}
C {lab_pin.sym} 2420 -160 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -20 0 0 {name=M19
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -50 0 1 {name=l69 lab=PD}
C {lab_pin.sym} 2380 -20 0 0 {name=l70 lab=HOLD}
C {lab_pin.sym} 2420 10 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2420 -20 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 120 0 0 {name=M20
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 90 0 1 {name=l73 lab=PD}
C {lab_pin.sym} 2380 120 0 0 {name=l74 lab=KBN}
C {lab_pin.sym} 2420 150 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2420 120 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -300 0 0 {name=M1
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 -330 0 1 {name=l77 lab=GATE}
C {lab_pin.sym} 2980 -300 0 0 {name=l78 lab=PD}
C {lab_pin.sym} 3020 -270 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 3020 -300 0 1 {name=l80 lab=VSS}
T {pull-down: sinks the trigger current at the detector lag of a 1 us ramp, off on every fast edge} 3080 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3000 -120 0 0 {name=R1
w=0.5e-6
l=24.5e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3000 -150 0 0 {name=l81 lab=GATE}
C {lab_pin.sym} 3000 -90 0 0 {name=l82 lab=VSS}
T {80 kohm bleed: holds gate low at the start of a ramp
rhigh, so it is weaker cold, where a floating rail needs the gate held, and stronger hot, where a slow gate drains it} 3030 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -300 0 0 {name=M21
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 -330 0 1 {name=l83 lab=HOLD}
C {lab_pin.sym} 3580 -300 0 0 {name=l84 lab=ARM}
C {lab_pin.sym} 3620 -270 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 3620 -300 0 1 {name=l86 lab=VSS}
T {empties HOLD while the set path is armed, so an unpowered zap leaves nothing for the next ramp} 3680 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 -120 0 0 {name=R3
w=0.5e-6
l=87.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3600 -150 0 0 {name=l87 lab=KBN}
C {lab_pin.sym} 3600 -90 0 0 {name=l88 lab=CHAIN1}
T {keeper timer, 0.9 mohm with C4: rppd, whose spread is small, so the set keeper lets go after 2 to 4 us, short of the release} 3630 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 20 0 0 {name=C4
model=cap_cmim
w=88e-6
l=25.4e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 3600 -10 0 0 {name=l89 lab=TIMER}
C {lab_pin.sym} 3600 50 0 0 {name=l90 lab=VSS}
T {3.3 pf: as wide as the cell allows, for the longest hold at ss_hot} 3630 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -300 0 0 {name=M22
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4220 -330 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 4180 -300 0 0 {name=l92 lab=TIMER}
C {lab_pin.sym} 4220 -270 0 1 {name=l93 lab=TIMERB}
C {lab_pin.sym} 4220 -300 0 1 {name=l94 lab=VDD}
T {short, so TIMERB follows a fast edge and M24 stays off while the keeper sets} 4280 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -160 0 0 {name=M23
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4220 -190 0 1 {name=l95 lab=TIMERB}
C {lab_pin.sym} 4180 -160 0 0 {name=l96 lab=TIMER}
C {lab_pin.sym} 4220 -130 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 4220 -160 0 1 {name=l98 lab=VSS}
T {long: limits the crowbar while TIMER passes the trip} 4280 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -20 0 0 {name=M24
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4220 -50 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 4180 -20 0 0 {name=l100 lab=TIMERB}
C {lab_pin.sym} 4220 10 0 1 {name=l101 lab=KB}
C {lab_pin.sym} 4220 -20 0 1 {name=l102 lab=VDD}
T {timer clear: wins over the keeper n once the time is up} 4280 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=R4
w=0.5e-6
l=87.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 410 0 0 {name=l103 lab=CHAIN1}
C {lab_pin.sym} 0 470 0 0 {name=l104 lab=CHAIN2}
C {sg13g2_pr/rppd.sym} 200 440 0 0 {name=R5
w=0.5e-6
l=87.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 410 0 0 {name=l105 lab=CHAIN2}
C {lab_pin.sym} 200 470 0 0 {name=l106 lab=CHAIN3}
C {sg13g2_pr/rppd.sym} 400 440 0 0 {name=R6
w=0.5e-6
l=87.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 410 0 0 {name=l107 lab=CHAIN3}
C {lab_pin.sym} 400 470 0 0 {name=l108 lab=CHAIN4}
C {sg13g2_pr/rppd.sym} 600 440 0 0 {name=R7
w=0.5e-6
l=87.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 410 0 0 {name=l109 lab=CHAIN4}
C {lab_pin.sym} 600 470 0 0 {name=l110 lab=CHAIN5}
C {sg13g2_pr/rppd.sym} 800 440 0 0 {name=R8
w=0.5e-6
l=87.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 410 0 0 {name=l111 lab=CHAIN5}
C {lab_pin.sym} 800 470 0 0 {name=l112 lab=CHAIN6}
C {sg13g2_pr/rppd.sym} 1000 440 0 0 {name=R9
w=0.5e-6
l=87.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 410 0 0 {name=l113 lab=CHAIN6}
C {lab_pin.sym} 1000 470 0 0 {name=l114 lab=CHAIN7}
C {sg13g2_pr/rppd.sym} 1200 440 0 0 {name=R10
w=0.5e-6
l=87.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 410 0 0 {name=l115 lab=CHAIN7}
C {lab_pin.sym} 1200 470 0 0 {name=l116 lab=CHAIN8}
C {sg13g2_pr/rppd.sym} 1400 440 0 0 {name=R11
w=0.5e-6
l=87.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 410 0 0 {name=l117 lab=CHAIN8}
C {lab_pin.sym} 1400 470 0 0 {name=l118 lab=CHAIN9}
C {sg13g2_pr/rppd.sym} 1600 440 0 0 {name=R12
w=0.5e-6
l=87.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 410 0 0 {name=l119 lab=CHAIN9}
C {lab_pin.sym} 1600 470 0 0 {name=l120 lab=CHAIN10}
C {sg13g2_pr/rppd.sym} 1800 440 0 0 {name=R13
w=0.5e-6
l=87.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 410 0 0 {name=l121 lab=CHAIN10}
C {lab_pin.sym} 1800 470 0 0 {name=l122 lab=CHAIN11}
C {sg13g2_pr/rppd.sym} 2000 440 0 0 {name=R14
w=0.5e-6
l=87.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 410 0 0 {name=l123 lab=CHAIN11}
C {lab_pin.sym} 2000 470 0 0 {name=l124 lab=CHAIN12}
C {sg13g2_pr/rppd.sym} 2200 440 0 0 {name=R15
w=0.5e-6
l=87.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2200 410 0 0 {name=l125 lab=CHAIN12}
C {lab_pin.sym} 2200 470 0 0 {name=l126 lab=CHAIN13}
C {sg13g2_pr/rppd.sym} 2400 440 0 0 {name=R16
w=0.5e-6
l=87.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2400 410 0 0 {name=l127 lab=CHAIN13}
C {lab_pin.sym} 2400 470 0 0 {name=l128 lab=CHAIN14}
C {sg13g2_pr/rppd.sym} 2600 440 0 0 {name=R17
w=0.5e-6
l=87.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 410 0 0 {name=l129 lab=CHAIN14}
C {lab_pin.sym} 2600 470 0 0 {name=l130 lab=CHAIN15}
C {sg13g2_pr/rppd.sym} 2800 440 0 0 {name=R18
w=0.5e-6
l=87.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2800 410 0 0 {name=l131 lab=CHAIN15}
C {lab_pin.sym} 2800 470 0 0 {name=l132 lab=CHAIN16}
C {sg13g2_pr/rppd.sym} 3000 440 0 0 {name=R19
w=0.5e-6
l=87.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3000 410 0 0 {name=l133 lab=CHAIN16}
C {lab_pin.sym} 3000 470 0 0 {name=l134 lab=CHAIN17}
C {sg13g2_pr/rppd.sym} 3200 440 0 0 {name=R20
w=0.5e-6
l=87.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3200 410 0 0 {name=l135 lab=CHAIN17}
C {lab_pin.sym} 3200 470 0 0 {name=l136 lab=CHAIN18}
C {sg13g2_pr/rppd.sym} 3400 440 0 0 {name=R21
w=0.5e-6
l=87.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3400 410 0 0 {name=l137 lab=CHAIN18}
C {lab_pin.sym} 3400 470 0 0 {name=l138 lab=CHAIN19}
C {sg13g2_pr/rppd.sym} 3600 440 0 0 {name=R22
w=0.5e-6
l=87.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3600 410 0 0 {name=l139 lab=CHAIN19}
C {lab_pin.sym} 3600 470 0 0 {name=l140 lab=TIMER}
T {R3 to R22: the 1750 um timer resistor in twenty series bars of 87.5 um, as drawn} 0 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 -300 0 0 {name=C5
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 4800 -330 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 4800 -270 0 0 {name=l142 lab=KICK}
T {kick, 0.1 pf: KICK follows the first volt of a fast edge, with no threshold of lag} 4830 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -160 0 0 {name=M25
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4820 -190 0 1 {name=l143 lab=PD}
C {lab_pin.sym} 4780 -160 0 0 {name=l144 lab=KICK}
C {lab_pin.sym} 4820 -130 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 4820 -160 0 1 {name=l146 lab=VSS}
T {kills PD before HOLD fills; no wider, as drain capacitance on PD lets a 1.5 us ramp set the keeper at ff_hot} 4880 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4800 -20 0 0 {name=R23
w=0.5e-6
l=150e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4800 -50 0 0 {name=l147 lab=KICK}
C {lab_pin.sym} 4800 10 0 0 {name=l148 lab=VSS}
T {empties KICK in about 40 ns, so a ramp leaves it near 30 mV} 4830 -30 0 0 0.2 0.2 {}
