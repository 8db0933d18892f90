keeper_timer: the keeper's timer on a stiff supply at the corner's VDD, the keeper set through a bench switch on KB
.option method=gear reltol=1e-4

* the set array draws up to an ampere, so the supply is held through 10 mohm
vsupply source 0 {vdd}
rsupply source vdd 10m
xdrv vdd vdd gate vdd 0 fc_gate_driver
xbig vdd gate 0 fc_bigfet_array
.model fc_bench_switch sw vt=0.5 vh=0 ron=1k roff=1e12

* KB pulled to VSS from 100 to 200 ns, then left to the keeper with DET on VDD
sset xdrv.kb 0 set_on 0 fc_bench_switch
vset_on set_on 0 pwl(0 0 100n 0 100.1n 1 200n 1 200.1n 0)

.tran 2n 1.5u
.save v(xdrv.kbn) v(xdrv.timer)

.control
run
meas tran kbn_max max v(xdrv.kbn)
let half = 0.5*kbn_max

* the keeper sets once KBN is up, and TIMER charges from it through R3
meas tran t_set when v(xdrv.kbn)=half rise=1 from=100n
let early = t_set + 0.5u
let late = t_set + 1u
meas tran charge_early find v(xdrv.timer) at=$&early
meas tran charge_late find v(xdrv.timer) at=$&late
meas tran kbn_late find v(xdrv.kbn) at=$&late
let timer_tau_us = 0.5/ln((kbn_late - charge_early)/(kbn_late - charge_late))
print timer_tau_us
.endc
.end
