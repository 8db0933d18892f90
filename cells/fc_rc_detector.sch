v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 -160 0 1 {name=p2 lab=DET}
C {iopin.sym} -200 -120 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1
w=0.5e-6
l=385e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C1
model=cap_cmim
w=41e-6
l=41e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=DET}
C {lab_pin.sym} 0 70 0 0 {name=l3 lab=DET}
C {lab_pin.sym} 0 130 0 0 {name=l4 lab=VSS}
T {200 kohm: tau 0.5 us with the cap} 30 -110 0 0 0.2 0.2 {}
T {2.5 pf, bottom plate on vss} 30 90 0 0 0.2 0.2 {}
