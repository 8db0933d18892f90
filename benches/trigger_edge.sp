trigger_edge: trigger alone on a 1 A very-fast TLP edge, DET at VSS, array gate as load
.option method=gear reltol=1e-4

* 52.6 V open circuit into 50 ohm, edge starts at time zero
vtlp source 0 pwl(0 0 1.8n 52.6 6.8n 52.6 8.6n 0)
rtlp source vdd 50
* unpowered, so DET stays at VSS through the edge
xtrigger vdd 0 gate fc_trigger
xarray vdd gate 0 fc_bigfet_array

.tran 5p 10n uic
.save v(vdd) v(gate)

.control
run
meas tran vdd_2n find v(vdd) at=2n
meas tran gate_2n find v(gate) at=2n
let gate_lag_v = vdd_2n - gate_2n
print vdd_2n gate_2n gate_lag_v
.endc
.end
