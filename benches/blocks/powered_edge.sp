powered_edge: trigger against pull-down and bleed on a small powered bump, keeper held clear
.option method=gear reltol=1e-4

* rail stepped from vdd to vdd + 0.8 V with a 1 ns edge through 1 ohm
vsupply supply 0 pwl(0 {vdd} 10n {vdd} 11n {vdd + 0.8})
rsupply supply vdd 1

* detector not yet moved
vdet det_source 0 {vdd}
rdet det_source det 1

* gate held at half the rail through 1 ohm, sensed on both sides
vgate gate_source 0 pwl(0 {vdd/2} 10n {vdd/2} 11n {(vdd + 0.8)/2})
rgate gate_source gate 1
vtrigger_sense trigger_gate gate 0
vdriver_sense gate driver_gate 0

* released
xtrigger vdd det trigger_gate fc_trigger
xdriver vdd driver_gate 0 0 fc_gate_driver

* array gate as the load; its drain has its own feed so that its current leaves the rail alone
vload load_source 0 pwl(0 {vdd} 10n {vdd} 11n {vdd + 0.8})
rload load_source load_drain 1
xarray load_drain gate 0 fc_bigfet_array

.tran 100p 60n
.save v(vdd) v(gate) v(xdriver.kb) i(vtrigger_sense) i(vdriver_sense)

.control
run
meas tran vdd_bump find v(vdd) at=50n
meas tran gate_bump find v(gate) at=50n
meas tran kb_bump find v(xdriver.kb) at=50n
meas tran itrigger find i(vtrigger_sense) at=50n
meas tran idriver find i(vdriver_sense) at=50n
let itrigger_ua = itrigger*1e6
let ipulldown_ua = idriver*1e6
let trigger_ratio = itrigger_ua/ipulldown_ua
print vdd_bump gate_bump kb_bump itrigger_ua ipulldown_ua trigger_ratio
.endc
.end
