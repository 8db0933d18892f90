powerup: vdd ramped 0 to 1.32 V in 10 us through 1 ohm
.include spice/fatfet_clamp.spice
.option method=gear reltol=1e-4

* the ramp ends at 1.32 V at every corner
vsupply supply 0 pwl(0 0 10u 1.32)
rsupply supply rail 1
vport rail vdd 0
xdut vdd 0 fatfet_clamp

.tran 10n 30u uic
.save v(vdd) v(xdut.gate) v(xdut.relb) i(vport)

.control
run
let iclamp = abs(i(vport))
meas tran ipeak max iclamp
let ipeak_ma = ipeak*1e3
* 90% of 1.32 V is reached at 9 us, so the settle window opens at 14 us
meas tran isettle max iclamp from=14u to=30u
let isettle_ua = isettle*1e6
meas tran gate_max max v(xdut.gate)
meas tran gate_end find v(xdut.gate) at=30u
meas tran relb_end find v(xdut.relb) at=30u
print ipeak_ma isettle_ua gate_max gate_end relb_end
.endc
.end
