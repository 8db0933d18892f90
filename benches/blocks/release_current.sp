release_current: release supply current with POR forced from 0 to VDD and back, at 1.08, 1.2 and 1.32 V
.option method=gear reltol=1e-4

vsupply supply 0 dc 1.2
rsupply supply rail 1
vsense rail vdd 0
xrel vdd relb 0 fc_release

* POR forced through 1 kohm; xrel.por is the flattened inner node
vforce force 0 dc 0
rforce force xrel.por 1k

* next stage on RELB, the keeper cleared as on a powered chip
crelb relb 0 10f
xdriver rail rail 0 relb 0 fc_gate_driver

.save v(vdd) v(relb) v(xrel.por) i(vsense)

.control
* dc sweeps both ways follow each branch of the Schmitt
* each sweep makes a new plot, so its figures are printed before the next one
alter vsupply dc = 1.08
dc vforce 0 1.08 2m
meas dc relb_low_1v08 find v(relb) at=1.08
meas dc relb_high_1v08 find v(relb) at=0
meas dc up_1v08 max i(vsense)
let idd_up_ua_1v08 = up_1v08*1e6
print relb_high_1v08 relb_low_1v08 idd_up_ua_1v08
dc vforce 1.08 0 -2m
meas dc down_1v08 max i(vsense)
let idd_down_ua_1v08 = down_1v08*1e6
print idd_down_ua_1v08

alter vsupply dc = 1.2
dc vforce 0 1.2 2m
meas dc relb_low_1v20 find v(relb) at=1.2
meas dc relb_high_1v20 find v(relb) at=0
meas dc up_1v20 max i(vsense)
let idd_up_ua_1v20 = up_1v20*1e6
print relb_high_1v20 relb_low_1v20 idd_up_ua_1v20
dc vforce 1.2 0 -2m
meas dc down_1v20 max i(vsense)
let idd_down_ua_1v20 = down_1v20*1e6
print idd_down_ua_1v20

alter vsupply dc = 1.32
dc vforce 0 1.32 2m
meas dc relb_low_1v32 find v(relb) at=1.32
meas dc relb_high_1v32 find v(relb) at=0
meas dc up_1v32 max i(vsense)
let idd_up_ua_1v32 = up_1v32*1e6
print relb_high_1v32 relb_low_1v32 idd_up_ua_1v32
dc vforce 1.32 0 -2m
meas dc down_1v32 max i(vsense)
let idd_down_ua_1v32 = down_1v32*1e6
print idd_down_ua_1v32
.endc
.end
