standby: supply current after a 10 us power-up to vdd
.include spice/fatfet_clamp.spice
.option method=gear reltol=1e-4

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply rail 1
vport rail vdd 0
xdut vdd 0 fatfet_clamp

.tran 10n 50u uic
.save v(vdd) v(xdut.gate) i(vport)

.control
run
meas tran idd avg i(vport) from=40u to=50u
let idd_ua = idd*1e6
meas tran gate_end find v(xdut.gate) at=50u
print idd_ua gate_end
.endc
.end
