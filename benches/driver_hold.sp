driver_hold: keeper holds the array gate on a 1.0 V rail after a set through a bench switch, then RELB clears it
.option method=gear reltol=1e-4
.param clear_us=1.2

* the set array draws a few hundred milliamps, so the rail is held through 10 mohm
vsupply supply 0 pwl(0 0 10n 1.0)
rsupply supply vdd 10m
xdriver vdd det gate relb 0 fc_gate_driver
xarray vdd gate 0 fc_bigfet_array
.model fc_bench_switch sw vt=0.5 vh=0 ron=0.1 roff=1e12

* DET charges from 0 V like the detector node (200 kohm, 2.5 pF): below an NMOS threshold
* through the set, which arms the keeper, and well above it by the check, where only the latch holds
rdet vdd det 200k
cdet det 0 2.5p

* release output held at the rail, then pulled down at clear_us through 30 kohm, about the on-resistance
* of its long-channel output NMOS, well before the keeper's own timer could let go
vrelease release 0 pwl(0 0 10n 1.0 {clear_us*1u} 1.0 {clear_us*1u + 20n} 0)
rrelease release relb 30k
vmoment moment 0 {clear_us}

* gate set to the rail from 100 ns to 200 ns, then left to the keeper
sset vdd gate set_on 0 fc_bench_switch
vset_on set_on 0 pwl(0 0 100n 0 100.1n 1 200n 1 200.1n 0)

.tran 1n {clear_us*1u + 0.4u} uic
.save v(moment) v(vdd) v(gate) v(det) v(relb) v(xdriver.kb) i(vsupply)

.control
run
meas tran kb_set find v(xdriver.kb) at=199n
meas tran det_set find v(det) at=199n
meas tran det_hold find v(det) at=1.1u
meas tran vdd_hold find v(vdd) at=1.1u
meas tran gate_hold find v(gate) at=1.1u
meas tran isupply find i(vsupply) at=1.1u
let irail_ma = -isupply*1e3
let gate_drop_v = vdd_hold - gate_hold

* the clear PMOS lets the keeper go within 0.3 us of RELB falling
let checked = v(moment)[0]*1u + 0.3u
meas tran gate_clear_v find v(gate) at=$&checked
print kb_set det_set det_hold vdd_hold gate_hold irail_ma gate_drop_v gate_clear_v
.endc
.end
