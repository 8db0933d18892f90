release_collapse: supply lowered in 2 us under a charged POR, for the collapse detector's offset
.option method=gear reltol=1e-4

* powered for 40 us, then down to 0 V over 2 us
vsupply supply 0 pwl(0 0 10n {vdd} 40u {vdd} 42u 0)
rsupply supply vdd 1
xrel vdd relb 0 fc_release
crelb relb 0 10f
xdriver vdd 0 relb 0 fc_gate_driver

.tran 5n 46u uic
.save v(vdd) v(xrel.por) v(relb)

.control
run
let excess = v(xrel.por) - v(vdd)
meas tran loss_offset_v max excess from=40u to=46u
meas tran por_40u find v(xrel.por) at=40u
meas tran por_end find v(xrel.por) at=46u
print loss_offset_v por_40u por_end
.endc
.end
