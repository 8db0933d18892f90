dip: powered, released rail pulled to about 0.1 V for 40 ns through a switch, then let go
.include spice/fatfet_clamp.spice
.option method=gear reltol=1e-4

vport rail vdd 0
xdut vdd 0 fatfet_clamp
vnominal nominal 0 {vdd}
cdecouple rail 0 1n

* supply ramped to vdd in 10 us through 1 ohm, so the release has acted by 40 us at every corner
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply rail 1

* 0.1 ohm to VSS from 40 us to 40.04 us, against the 1 ohm supply
sdip rail 0 dip_on 0 fc_bench_switch
vdip_on dip_on 0 pwl(0 0 40u 0 40.001u 1 40.04u 1 40.041u 0)
.model fc_bench_switch sw vt=0.5 vh=0 ron=0.1 roff=1e12

.tran 2n 50u uic
.save v(vdd) v(nominal) v(xdut.gate) v(xdut.relb) v(xdut.xrel.por) i(vport)

.control
run
let half = 0.5*v(nominal)[0]
meas tran vdd_dip find v(vdd) at=40.03u
meas tran por_before find v(xdut.xrel.por) at=39.99u
meas tran por_after find v(xdut.xrel.por) at=40.05u

* release state as RELB against half the supply, 1 if released
meas tran relb_before find v(xdut.relb) at=39.99u
meas tran relb_1us find v(xdut.relb) at=41.04u
meas tran relb_9us find v(xdut.relb) at=49.04u
let released_before = relb_before lt half
let released_1us = relb_1us lt half
let released_9us = relb_9us lt half

* GATE while the fast-edge hold keeps the pull-down off, past the edge's coupling, and once it has let go
meas tran gate_peak max v(xdut.gate) from=40.2u to=45u
meas tran gate_9us find v(xdut.gate) at=49.04u
meas tran iport_9us find i(vport) at=49.04u
let iport_9us_ua = iport_9us*1e6
print vdd_dip por_before por_after released_before released_1us released_9us gate_peak gate_9us iport_9us_ua
.endc
.end
