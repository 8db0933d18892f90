dist_neg: 200 pF at -10 V discharged through 10 ohm onto the powered rail
.include spice/fatfet_clamp.spice
.option method=gear reltol=1e-4

* rail held at vdd through 1 ohm
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply rail 1
vport rail vdd 0
xdut vdd 0 fatfet_clamp
vnominal nominal 0 {vdd}

* charged capacitor, switched onto the rail at 40 us
cstore store 0 200p ic=-10
sdisturb store series control 0 fc_bench_switch
rdisturb series rail 10
vcontrol control 0 pwl(0 0 40u 0 40.001u 1)
.model fc_bench_switch sw vt=0.5 vh=0 ron=0.1 roff=1e12

.tran 10n 44u uic
.save v(vdd) v(nominal) v(xdut.gate) i(vport)

.control
run
let error = abs(v(vdd) - v(nominal))
meas tran rail_error max error from=42u to=44u
let vdev_pct = 100*rail_error/v(nominal)[0]
let iclamp = abs(i(vport))
meas tran isettle max iclamp from=42u to=44u
let isettle_ua = isettle*1e6
meas tran vpeak max v(vdd) from=39u to=44u
meas tran vmin min v(vdd) from=39u to=44u
meas tran gate_end find v(xdut.gate) at=44u
print vdev_pct isettle_ua vpeak vmin gate_end
.endc
.end
