dist_neg: 200 pF at -10 V discharged through 10 ohm onto the powered rail
.include spice/fatfet_clamp.spice
.option method=gear reltol=1e-4

* powering=0: disturbance at 40 us on the released rail after a 10 us ramp
* powering=1: disturbance 1 us after a 2 us ramp, before the release
.param powering=0
.param ramp_us={powering ? 2 : 10}
.param disturb_us={powering ? 3 : 40}

* rail held at vdd through 1 ohm
vsupply supply 0 pwl(0 0 {ramp_us*1u} {vdd})
rsupply supply rail 1
vport rail vdd 0
xdut vdd 0 fatfet_clamp
vnominal nominal 0 {vdd}
vmoment moment 0 {disturb_us}

* charged capacitor, switched onto the rail
cstore store 0 200p ic=-10
sdisturb store series control 0 fc_bench_switch
rdisturb series rail 10
vcontrol control 0 pwl(0 0 {disturb_us*1u} 0 {disturb_us*1u + 1n} 1)
.model fc_bench_switch sw vt=0.5 vh=0 ron=0.1 roff=1e12

.tran 10n {disturb_us*1u + 4u} uic
.save v(moment) v(vdd) v(nominal) v(xdut.gate) v(xdut.xdrv.kb) i(vport)

.control
run
let disturb = v(moment)[0]*1u
let settled = disturb + 2u
let before = disturb - 1u

* settling from 2 us after the disturbance
let error = abs(v(vdd) - v(nominal))
meas tran rail_error max error from=$&settled
let vdev_pct = 100*rail_error/v(nominal)[0]
let iclamp = abs(i(vport))
meas tran isettle max iclamp from=$&settled
let isettle_ua = isettle*1e6

* keeper state from 2 us after the disturbance; on the edge itself KB lags VDD through its own capacitance
let kb_below = v(vdd) - v(xdut.xdrv.kb)
meas tran kb_drop max kb_below from=$&settled
meas tran kb_drop_edge max kb_below from=$&disturb

meas tran vpeak max v(vdd) from=$&before
meas tran vmin min v(vdd) from=$&before
let gate_end = v(xdut.gate)[length(time) - 1]
print vdev_pct isettle_ua kb_drop kb_drop_edge vpeak vmin gate_end
.endc
.end
