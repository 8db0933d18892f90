release_event: POR after a 1.6 us unpowered event at 2 V, against the rising trip at 2 V
.option method=gear reltol=1e-4

* event: 0 to 2 V in 10 ns through 1 ohm, held for 1.6 us
vevent event_source 0 pwl(0 0 10n 2)
revent event_source event 1
xevent event event_relb 0 fc_release
cevent_relb event_relb 0 10f
xevent_trigger event 0 event_gate fc_trigger
xevent_driver event 0 event_gate event_relb 0 fc_gate_driver
cevent_gate event_gate 0 300f

* rising trip on a steady 2 V rail, POR forced up through 1 kohm in 100 us
vtrip trip_source 0 2
rtrip trip_source trip 1
xtrip trip trip_relb 0 fc_release
ctrip_relb trip_relb 0 10f
xtrip_driver trip trip 0 trip_relb 0 fc_gate_driver
vforce force 0 pwl(0 0 2u 0 102u 2)
rforce force xtrip.por 1k

.tran 10n 103u uic
.save v(event) v(xevent.por) v(trip) v(trip_relb) v(xtrip.por)

.control
run
meas tran por_event_v find v(xevent.por) at=1.6u
meas tran t_trip when v(trip_relb)=1 fall=1 td=2u
meas tran trip_2v_v find v(xtrip.por) at=t_trip
let trip_margin_v = trip_2v_v - por_event_v
print por_event_v trip_2v_v trip_margin_v
.endc
.end
