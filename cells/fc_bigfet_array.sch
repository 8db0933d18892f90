v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 -160 0 1 {name=p2 lab=GATE}
C {iopin.sym} -200 -120 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1[39:0]
l=0.13u
w=60u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=VSS}
T {40 x 60 um at l 0.13 um: 2.5 A at 2.25 V at ss_hot
shortest l also leaks least, the threshold falls with length} 120 -50 0 0 0.2 0.2 {}
