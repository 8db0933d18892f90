detector: rc detector loaded by the trigger, vdd step with a 1 ns edge
.option method=gear reltol=1e-4

vsupply supply 0 pwl(0 0 10n 0 11n {vdd})
rsupply supply vdd 1
xdet vdd det 0 fc_rc_detector
xtrigger vdd det gate fc_trigger

* array gate and bus, as the trigger sees them
cgate gate 0 3p
vnominal nominal 0 {vdd}

.tran 2n 12u uic
.save v(vdd) v(det) v(nominal)

.control
run
let level = 0.632*v(nominal)[0]
meas tran t63 when v(det)=level rise=1
* time zero is the middle of the edge
let tau_us = (t63 - 10.5n)*1e6
print tau_us
.endc
.end
