function: unpowered 1 A stress, power-up, powered 1 A stress, then sleep, a 2 kV zap and a wake
.include spice/fatfet_clamp.spice
.option method=gear reltol=1e-4

vport rail vdd 0
xdut vdd 0 fatfet_clamp
vnominal nominal 0 {vdd}
.model fc_bench_switch sw vt=0.5 vh=0 ron=0.1 roff=1e12

* decoupling of a small core domain
cdecouple rail 0 1n

* unpowered stress, 52.6 V behind 50 ohm, switched off at 1.6 us while the source is still high
vstress stress 0 pwl(0 0 10n 52.6)
rstress stress stress_series 50
sstress stress_series rail stress_on 0 fc_bench_switch
vstress_on stress_on 0 pwl(0 1 1.6u 1 1.601u 0)

* supply, switched in at 5 us and ramped to vdd in 10 us through 1 ohm, open from 54 us to 61 us
vsupply supply 0 pwl(0 0 5u 0 15u {vdd})
rsupply supply supply_series 1
ssupply supply_series rail supply_on 0 fc_bench_switch
vsupply_on supply_on 0 pwl(0 0 5u 0 5.001u 1 54u 1 54.001u 0 61u 0 61.001u 1)

* powered stress from 42 us to 43.6 us, supply still connected
vpowered powered 0 pwl(0 0 42u 0 42.01u 52.6)
rpowered powered powered_series 50
spowered powered_series rail powered_on 0 fc_bench_switch
vpowered_on powered_on 0 pwl(0 0 42u 0 42.001u 1 43.6u 1 43.601u 0)

* 2 kV HBM on the floating rail at 55 us
chbm charge 0 100p ic=2000
shbm charge charge_on zap 0 fc_bench_switch
lhbm charge_on hbm_series 7.5u
rhbm hbm_series rail 1.5k
vzap zap 0 pwl(0 0 55u 0 55.001u 1)

.tran 2n 66u uic
.save v(vdd) v(nominal) v(xdut.gate) v(xdut.relb) v(xdut.xdrv.kb) i(vport)

.control
run
let errors = 0

* unpowered stress clamped
meas tran vpeak max v(vdd) from=0 to=5u
if vpeak gt 2.6
  let errors = errors + 1
end
meas tran vdd_1u5 find v(vdd) at=1.5u
meas tran iport_1u5 find i(vport) at=1.5u
if iport_1u5 lt 0.9
  let errors = errors + 1
end

* keeper alone holds the gate once the detector has recovered
meas tran gate_1u5 find v(xdut.gate) at=1.5u
let gate_drop_1u5 = vdd_1u5 - gate_1u5
if gate_drop_1u5 gt 0.1
  let errors = errors + 1
end
meas tran kb_1u5 find v(xdut.xdrv.kb) at=1.5u
if kb_1u5 gt 0.1
  let errors = errors + 1
end

* release output follows the unpowered rail through the stress and whenever it is above the highest supply
let unpowered = (time gt 10n)*(time lt 5u)
let stressed = (time gt 10n)*(time lt 1.6u)
let above = v(vdd) gt 1.45
let watched = unpowered*((stressed + above) gt 0)
let relb_lag = watched*(v(vdd) - v(xdut.relb))
meas tran relb_lag_max max relb_lag
if relb_lag_max gt 0.3
  let errors = errors + 1
end

* the clamp drains the decoupling itself until the keeper lets go
* a gate that never falls through 0.3 V before the supply closes counts as an error
let vdd_letgo = -1
meas tran t_letgo when v(xdut.gate)=0.3 fall=1 from=1.6u to=4.99u
if t_letgo gt 1.6e-6
  meas tran vdd_at_letgo find v(vdd) at=t_letgo
  let vdd_letgo = vdd_at_letgo
else
  let errors = errors + 1
end

* a power-up after the event must not find the latch set
meas tran ipowerup max i(vport) from=5u to=40u
let ipowerup_ma = ipowerup*1e3
if ipowerup gt 20e-3
  let errors = errors + 1
end

* powered, released and idle at 40 us
meas tran gate_40u find v(xdut.gate) at=40u
if gate_40u gt 0.02
  let errors = errors + 1
end
meas tran iport_40u find i(vport) at=40u
let iport_40u_ua = iport_40u*1e6
if abs(iport_40u) gt 100e-6
  let errors = errors + 1
end
meas tran relb_40u find v(xdut.relb) at=40u
if relb_40u gt 0.1
  let errors = errors + 1
end
meas tran kb_40u find v(xdut.xdrv.kb) at=40u
let kb_floor = v(nominal)[0] - 0.1
if kb_40u lt kb_floor
  let errors = errors + 1
end

* powered stress: the clamp conducts, then lets go because the release holds the keeper clear
meas tran vpeak_powered max v(vdd) from=42u to=43.6u
meas tran ipowered avg i(vport) from=42.5u to=43.5u
let ipowered_ma = ipowered*1e3
meas tran gate_after find v(xdut.gate) at=53.6u
if gate_after gt 0.02
  let errors = errors + 1
end
meas tran iport_after find i(vport) at=53.6u
let iport_after_ua = iport_after*1e6
if abs(iport_after) gt 100e-6
  let errors = errors + 1
end

print vpeak vdd_1u5 iport_1u5 gate_drop_1u5 kb_1u5 relb_lag_max vdd_letgo ipowerup_ma gate_40u iport_40u_ua relb_40u kb_40u
print vpeak_powered ipowered_ma gate_after iport_after_ua
print errors

* zap on the floating rail and the wake, judged by rows of their own and not counted in errors
meas tran vpeak_floating max v(vdd) from=55u to=60u
meas tran vdd_sleep find v(vdd) at=60u
let vdd_sleep_pct = 100*vdd_sleep/v(nominal)[0]
meas tran kb_sleep find v(xdut.xdrv.kb) at=60u
let kb_sleep_drop = vdd_sleep - kb_sleep

* woken: released and idle
meas tran gate_wake find v(xdut.gate) at=65.9u
meas tran iport_wake find i(vport) at=65.9u
let iport_wake_ua = iport_wake*1e6
let iport_wake_mag_ua = abs(iport_wake)*1e6

print vpeak_floating vdd_sleep vdd_sleep_pct kb_sleep_drop gate_wake iport_wake_ua iport_wake_mag_ua
.endc
.end
