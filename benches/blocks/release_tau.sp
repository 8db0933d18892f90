release_tau: release time constant, VDD stepped to vdd with a 1 ns edge through 1 ohm
.option method=gear reltol=1e-4

vsupply supply 0 pwl(0 0 10n 0 11n {vdd})
rsupply supply vdd 1
xrel vdd relb 0 fc_release
vnominal nominal 0 {vdd}

* next stage on RELB, the clamp off
crelb relb 0 10f
xdriver vdd 0 0 relb 0 fc_gate_driver

.tran 5n 40u uic
.save v(vdd) v(xrel.por) v(nominal)

.control
run
let level = 0.632*v(nominal)[0]
meas tran t63 when v(xrel.por)=level rise=1
* time zero is the middle of the edge
let release_tau_us = (t63 - 10.5n)*1e6
print release_tau_us
.endc
.end
