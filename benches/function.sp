function: unpowered 1 A stress, then power-up, keeper and release checked
.include spice/fatfet_clamp.spice
.option method=gear reltol=1e-4

vport rail vdd 0
xdut vdd 0 fatfet_clamp
vnominal nominal 0 {vdd}
.model fc_bench_switch sw vt=0.5 vh=0 ron=0.1 roff=1e12

* stress, 52.6 V behind 50 ohm, closed from the start and opened after 1.6 us
vstress stress 0 pwl(0 0 10n 52.6 1.6u 52.6 1.61u 0)
rstress stress stress_series 50
sstress stress_series rail stress_on 0 fc_bench_switch
vstress_on stress_on 0 pwl(0 1 1.62u 1 1.621u 0)

* supply, switched in at 5 us and ramped to vdd in 10 us through 1 ohm
vsupply supply 0 pwl(0 0 5u 0 15u {vdd})
rsupply supply supply_series 1
ssupply supply_series rail supply_on 0 fc_bench_switch
vsupply_on supply_on 0 pwl(0 0 5u 0 5.001u 1)

.tran 10n 40.1u uic
.save v(vdd) v(nominal) v(xdut.gate) v(xdut.relb) v(xdut.xdrv.kb) i(vport)

.control
run
let errors = 0

* stress clamped
meas tran vpeak max v(vdd)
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

* release output follows the rail through the stress and whenever it is above the highest supply
let stressed = (time gt 10n)*(time lt 1.6u)
let above = v(vdd) gt 1.45
let watched = (stressed + above) gt 0
let relb_lag = watched*(v(vdd) - v(xdut.relb))
meas tran relb_lag_max max relb_lag
if relb_lag_max gt 0.3
  let errors = errors + 1
end

* rail left where the keeper let go, just before the supply closes
meas tran vdd_letgo find v(vdd) at=4.99u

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

print vpeak vdd_1u5 iport_1u5 gate_drop_1u5 kb_1u5 relb_lag_max vdd_letgo ipowerup_ma gate_40u iport_40u_ua relb_40u kb_40u
print errors
.endc
.end
