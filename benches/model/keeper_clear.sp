keeper_clear: a keeper set by a 0.2 us ramp is cleared by its timer against the 1 ohm supply, release held off
.option method=gear reltol=1e-4

* the ramp of the fast wake, to 1.32 V through 1 ohm
vsupply supply 0 pwl(0 0 0.2u 1.32)
rsupply supply vdd 1

* every block but the release, whose output stays with VDD
erelb relb 0 vdd 0 1
xdet vdd det 0 fc_rc_detector
xtrig vdd det gate fc_trigger
xdrv vdd det gate relb 0 fc_gate_driver
xbig vdd gate 0 fc_bigfet_array

* as GATE eases, the rail climbs through the supply's ohm and lifts the timer's trip with it, so KB can
* stand near its inverter's trip for a while; a step of 10 ns stretches that from 0.15 us to several,
* and 1 ns is within 0.01 us of 0.5 ns at tt and ss_hot
.tran 1n 10u uic
.save v(vdd) v(gate) v(xdrv.kb)

.control
run
let kb_share = v(xdrv.kb)/(v(vdd) + 1e-3)
let gate_share = v(gate)/(v(vdd) + 1e-3)
meas tran t_set when kb_share=0.5 fall=1

* KB lifted through a quarter of the supply is the trip, and GATE through half of it the clear
meas tran t_trip when kb_share=0.25 rise=1 from=$&t_set
meas tran t_clear when gate_share=0.5 fall=1 from=$&t_trip
meas tran vdd_trip find v(vdd) at=$&t_trip
let clear_us = (t_clear - t_trip)*1e6
let held_us = (t_clear - t_set)*1e6
print clear_us held_us vdd_trip
.endc
.end
