supply_step: step of the supply on the released rail, supply through 1 ohm and 5 nH with 1 nF of decoupling
.include spice/fatfet_clamp.spice
.option method=gear reltol=1e-4
.param step=0.3

* supply ramped to vdd in 10 us, then stepped up by step in 2 ns at 40 us and held there
vsupply supply 0 pwl(0 0 10u {vdd} 40u {vdd} 40.002u {vdd + step})
rsupply supply supply_series 1
lsupply supply_series rail 5n
cdecouple rail 0 1n
vport rail vdd 0
xdut vdd 0 fatfet_clamp

.tran 1n 44u uic
.save v(vdd) v(xdut.gate) v(xdut.xdrv.hold) v(xdut.xdrv.kb) i(vport)

.control
run
let last = length(time) - 1
let stop = time[last]
meas tran vpeak max v(vdd) from=40u to=$&stop
meas tran gate_peak max v(xdut.gate) from=40u to=$&stop
meas tran hold_peak max v(xdut.xdrv.hold) from=40u to=$&stop
meas tran ibefore avg i(vport) from=39u to=40u
meas tran ipeak max i(vport) from=40u to=$&stop
meas tran ipeak_late max i(vport) from=40.1u to=$&stop
meas tran imean avg i(vport) from=40u to=42u
let ipeak_ma = ipeak*1e3
let ipeak_late_ma = ipeak_late*1e3
let imean_ua = imean*1e6
let ibefore_ua = ibefore*1e6
let iend_ua = i(vport)[last]*1e6
print vpeak gate_peak hold_peak ibefore_ua ipeak_ma ipeak_late_ma imean_ua iend_ua
.endc
.end
