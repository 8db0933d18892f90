keeper_timer: the keeper's timer on a stiff supply from 0.7 to 1.4 V, the keeper set through a bench switch on KB
.option method=gear reltol=1e-4
.param supply=1.2

* the set array draws up to an ampere, so the supply is held through 10 mohm
vsupply source 0 {supply}
rsupply source vdd 10m
vlevel level 0 {supply}
xdrv vdd vdd gate vdd 0 fc_gate_driver
xbig vdd gate 0 fc_bigfet_array
.model fc_bench_switch sw vt=0.5 vh=0 ron=1k roff=1e12

* KB pulled to VSS from 100 to 200 ns, then left to the keeper with DET on VDD; below 0.7 V at ss_cold
* the set keeper cannot hold GATE up on a stiff supply, so the levels start there
sset xdrv.kb 0 set_on 0 fc_bench_switch
vset_on set_on 0 pwl(0 0 100n 0 100.1n 1 200n 1 200.1n 0)

.tran 2n 8u
.save v(level) v(vdd) v(gate) v(xdrv.kb) v(xdrv.kbn) v(xdrv.timer)

.control
let index = 0
foreach level 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4
  alterparam supply = $level
  reset
  run
  let half = 0.5*v(level)[0]
  let quarter = 0.25*v(level)[0]

  * the keeper sets once KBN is up, and TIMER charges from it through R3
  meas tran t_set when v(xdrv.kbn)=half rise=1 from=100n
  let early = t_set + 0.5u
  let late = t_set + 1u
  meas tran charge_early find v(xdrv.timer) at=$&early
  meas tran charge_late find v(xdrv.timer) at=$&late
  meas tran kbn_late find v(xdrv.kbn) at=$&late
  let tau_us = 0.5/ln((kbn_late - charge_early)/(kbn_late - charge_late))

  * the trip is TIMER against the supply as M24 lifts KB through a quarter of it
  meas tran t_trip when v(xdrv.kb)=quarter rise=1 from=$&t_set
  meas tran timer_at_trip find v(xdrv.timer) at=$&t_trip
  meas tran vdd_trip find v(vdd) at=$&t_trip
  let trip = timer_at_trip/vdd_trip
  let held_us = (t_trip - t_set)*1e6
  echo "timer_supply_$&index = $&vdd_trip"
  echo "timer_trip_$&index = $&trip"
  echo "timer_tau_us_$&index = $&tau_us"
  echo "timer_held_us_$&index = $&held_us"
  let index = index + 1
end
.endc
.end
