driver_times: edge hold of the pull-down on a released rail, and latch time of a keeper set by a fast start
.option method=gear reltol=1e-4

* hold: released rail at vdd, stepped by 0.8 V with a 1 ns edge through 1 ohm and held
* DET stays at vdd, and the array's gate is the load, its drain fed apart
vsupply_h supply_h 0 pwl(0 {vdd} 10n {vdd} 11n {vdd+0.8})
rsupply_h supply_h vdd_h 1
vdet_h det_h 0 {vdd}
xtrigger_h vdd_h det_h gate_h fc_trigger
xdriver_h vdd_h det_h gate_h 0 0 fc_gate_driver
vload_h load_h 0 pwl(0 {vdd} 10n {vdd} 11n {vdd+0.8})
xarray_h load_h gate_h 0 fc_bigfet_array

* latch: unpowered rail ramped to vdd in 0.2 us through 1 ohm, with its own detector
* RELB is tied to the rail, so only the keeper's timer can clear it
vsupply_l supply_l 0 pwl(0 0 10n 0 210n {vdd})
rsupply_l supply_l vdd_l 1
xdetector_l vdd_l det_l 0 fc_rc_detector
xtrigger_l vdd_l det_l gate_l fc_trigger
xdriver_l vdd_l det_l gate_l vdd_l 0 fc_gate_driver
vload_l load_l 0 pwl(0 0 10n 0 210n {vdd})
xarray_l load_l gate_l 0 fc_bigfet_array

.tran 1n 12u
.save v(vdd_h) v(xdriver_h.pd) v(vdd_l) v(gate_l) v(xdriver_l.kb)

.control
run

* time zero of the hold is the middle of the edge
let pd_above = v(xdriver_h.pd) - 0.5*v(vdd_h)
meas tran pd_low_v min v(xdriver_h.pd) from=10.5n to=100n
meas tran t_pd_back when pd_above=0 rise=1 td=10.5n
let hold_ns = (t_pd_back - 10.5n)*1e9
print pd_low_v hold_ns

* an unset keeper prints a word in place of the latch time, which the page script refuses
let kb_above = v(xdriver_l.kb) - 0.5*v(vdd_l)
meas tran vdd_set_v find v(vdd_l) at=210n
meas tran kb_set_v find v(xdriver_l.kb) at=210n
meas tran gate_set_v find v(gate_l) at=210n
print vdd_set_v kb_set_v gate_set_v
if kb_set_v < 0.1*vdd_set_v
  meas tran t_kb_clear when kb_above=0 rise=1 td=210n
  let latch_us = (t_kb_clear - 210n)*1e6
  print latch_us
else
  echo latch_us = unset
end
.endc
.end
