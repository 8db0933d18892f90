supply_step: step of the supply on the released rail, supply through 1 ohm and 5 nH with 1 nF of decoupling
.include spice/fatfet_clamp.spice
.option method=gear reltol=1e-4
.param step_v=0.3

* supply ramped to vdd in 10 us, then stepped up by step_v in 2 ns at 40 us and held there
vsupply supply 0 pwl(0 0 10u {vdd} 40u {vdd} 40.002u {vdd + step_v})
rsupply supply supply_series 1
lsupply supply_series rail 5n
cdecouple rail 0 1n
vport rail vdd 0
xdut vdd 0 fatfet_clamp

* the figure window ends 500 ns after the step
.tran 5n 40.6u uic
.save v(vdd) v(xdut.gate) v(xdut.xdrv.hold) i(vport)

.control
run
meas tran vpeak max v(vdd) from=40u to=40.6u
meas tran gate_peak max v(xdut.gate) from=40u to=40.6u
meas tran hold_peak max v(xdut.xdrv.hold) from=40u to=40.6u
meas tran ibefore avg i(vport) from=39u to=40u
meas tran ipeak max i(vport) from=40u to=40.6u

* mean clamp current from 50 to 500 ns after the step, past the charging of the macro's own capacitance
meas tran imean avg i(vport) from=40.05u to=40.5u
let imean_ma = imean*1e3
let ipeak_ma = ipeak*1e3
let ibefore_ua = ibefore*1e6
print imean_ma vpeak gate_peak hold_peak ibefore_ua ipeak_ma
.endc
.end
