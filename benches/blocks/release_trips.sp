release_trips: Schmitt trips of the release at vdd, POR forced up and then down
.option method=gear reltol=1e-4

vsupply supply 0 {vdd}
rsupply supply vdd 1
xrel vdd relb 0 fc_release
vnominal nominal 0 {vdd}

* POR forced through 1 kohm, 100 us each way; xrel.por is the flattened inner node
vforce force 0 pwl(0 0 1u 0 101u {vdd} 102u {vdd} 202u 0)
rforce force xrel.por 1k

* next stage on RELB, the keeper cleared as on a powered chip
crelb relb 0 10f
xdriver vdd vdd 0 relb 0 fc_gate_driver

.tran 20n 203u
.save v(vdd) v(relb) v(xrel.por) v(nominal)

.control
run
let half = 0.5*v(nominal)[0]
meas tran t_rise when v(relb)=half fall=1
meas tran t_fall when v(relb)=half rise=1 td=101u
meas tran trip_rise_v find v(xrel.por) at=t_rise
meas tran trip_fall_v find v(xrel.por) at=t_fall
print trip_rise_v trip_fall_v
.endc
.end
