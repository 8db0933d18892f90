powered_edge: trigger against the gate driver on a fast edge to 2 V, unpowered, before the release and released
.option method=gear reltol=1e-4

* each state has its own rail, stepped to 2 V with a 1 ns edge through 1 ohm
* DET stays where the detector left it, GATE is held at half the rail through 1 ohm and sensed on both sides,
* and the array's gate is the load, its drain fed apart so that its current leaves the rail alone

* unpowered: every node at 0 V, RELB follows the rail as the release does
vsupply_u supply_u 0 pwl(0 0 10n 0 11n 2)
rsupply_u supply_u vdd_u 1
vdet_u det_u 0 0
vgate_u gate_source_u 0 pwl(0 0 10n 0 11n 1)
rgate_u gate_source_u gate_u 1
vtrigger_u trigger_gate_u gate_u 0
vdriver_u gate_u driver_gate_u 0
xtrigger_u vdd_u det_u trigger_gate_u fc_trigger
xdriver_u vdd_u det_u driver_gate_u vdd_u 0 fc_gate_driver
vload_u load_u 0 pwl(0 0 10n 0 11n 2)
xarray_u load_u gate_u 0 fc_bigfet_array

* powering up, before the release: RELB still follows the rail
vsupply_p supply_p 0 pwl(0 {vdd} 10n {vdd} 11n 2)
rsupply_p supply_p vdd_p 1
vdet_p det_p 0 {vdd}
vgate_p gate_source_p 0 pwl(0 {vdd/2} 10n {vdd/2} 11n 1)
rgate_p gate_source_p gate_p 1
vtrigger_p trigger_gate_p gate_p 0
vdriver_p gate_p driver_gate_p 0
xtrigger_p vdd_p det_p trigger_gate_p fc_trigger
xdriver_p vdd_p det_p driver_gate_p vdd_p 0 fc_gate_driver
vload_p load_p 0 pwl(0 {vdd} 10n {vdd} 11n 2)
xarray_p load_p gate_p 0 fc_bigfet_array

* released: RELB on VSS, so the clear PMOS holds KB high
vsupply_r supply_r 0 pwl(0 {vdd} 10n {vdd} 11n 2)
rsupply_r supply_r vdd_r 1
vdet_r det_r 0 {vdd}
vgate_r gate_source_r 0 pwl(0 {vdd/2} 10n {vdd/2} 11n 1)
rgate_r gate_source_r gate_r 1
vtrigger_r trigger_gate_r gate_r 0
vdriver_r gate_r driver_gate_r 0
xtrigger_r vdd_r det_r trigger_gate_r fc_trigger
xdriver_r vdd_r det_r driver_gate_r 0 0 fc_gate_driver
vload_r load_r 0 pwl(0 {vdd} 10n {vdd} 11n 2)
xarray_r load_r gate_r 0 fc_bigfet_array

.tran 100p 60n
.save v(vdd_u) v(vdd_p) v(vdd_r) v(xdriver_u.kb) v(xdriver_p.kb) v(xdriver_r.kb)
+ i(vtrigger_u) i(vdriver_u) i(vtrigger_p) i(vdriver_p) i(vtrigger_r) i(vdriver_r)

.control
run
meas tran vdd_unpowered find v(vdd_u) at=50n
meas tran kb_unpowered find v(xdriver_u.kb) at=50n
meas tran itrigger_unpowered find i(vtrigger_u) at=50n
meas tran idriver_unpowered find i(vdriver_u) at=50n
meas tran vdd_powering find v(vdd_p) at=50n
meas tran kb_powering find v(xdriver_p.kb) at=50n
meas tran itrigger_powering find i(vtrigger_p) at=50n
meas tran idriver_powering find i(vdriver_p) at=50n
meas tran vdd_released find v(vdd_r) at=50n
meas tran kb_released find v(xdriver_r.kb) at=50n
meas tran itrigger_released find i(vtrigger_r) at=50n
meas tran idriver_released find i(vdriver_r) at=50n
let itrigger_unpowered_ua = itrigger_unpowered*1e6
let ipulldown_unpowered_ua = idriver_unpowered*1e6
let itrigger_powering_ua = itrigger_powering*1e6
let ipulldown_powering_ua = idriver_powering*1e6
let itrigger_released_ua = itrigger_released*1e6
let ipulldown_released_ua = idriver_released*1e6
print vdd_unpowered kb_unpowered itrigger_unpowered_ua ipulldown_unpowered_ua
print vdd_powering kb_powering itrigger_powering_ua ipulldown_powering_ua
print vdd_released kb_released itrigger_released_ua ipulldown_released_ua
.endc
.end
