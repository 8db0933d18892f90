release_edge: RELB against VDD on a 1.8 ns edge from 0 to 2.6 V, unpowered
.option method=gear reltol=1e-4

vsupply supply 0 pwl(0 0 1.8n 2.6)
rsupply supply vdd 1
xrel vdd relb 0 fc_release

* RELB loaded as in the top level: wire and the clear PMOS gate of a set driver
* the array's gate is the GATE load; its drain sits on VSS so that it draws no rail current
crelb relb 0 10f
xtrigger vdd 0 gate fc_trigger
xdriver vdd 0 gate relb 0 fc_gate_driver
cgate gate 0 300f
xarray 0 gate 0 fc_bigfet_array

.tran 5p 50n uic
.save v(vdd) v(relb) v(gate)

.control
run
let relb_lag = v(vdd) - v(relb)
meas tran relb_lag_v max relb_lag
print relb_lag_v
.endc
.end
