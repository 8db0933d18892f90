zap_then_ramp: 2 kV HBM on the unpowered rail with the tester left connected, then the supply switched in at 0 V and ramped to 1.32 V in 2 us
.include spice/fatfet_clamp.spice
.option method=gear reltol=1e-4
.param hbm_kv=2 ton_us=3 ramp_us=2

* header=0: the supply closes through 1 ohm and pulls the rail to 0 V before its ramp
* header=1: a power switch that can only source, so the rail starts the ramp from where the zap left it
.param header=0

* domain decoupling, unpowered at the zap
cdecouple rail 0 1n
vport rail vdd 0
xdut vdd 0 fatfet_clamp

* tester network, switched onto the rail at 0.1 us and left there
chbm charge 0 100p ic={hbm_kv*1000}
shbm charge charge_on zap 0 fc_bench_switch
lhbm charge_on series 7.5u
rhbm series rail 1.5k
vzap zap 0 pwl(0 0 0.1u 0 0.11u 1)
.model fc_bench_switch sw vt=0.5 vh=0 ron=0.1 roff=1e12

* supply closed ton_us after the zap and ramped from 0 V; the ramp ends at 1.32 V at every corner
* the switch control ramps over 10 ns, as a 1 ns edge into the decoupling stalls the timestep
.param close_us={0.1 + ton_us}
vsupply supply 0 pwl(0 0 {close_us*1u} 0 {(close_us + ramp_us)*1u} 1.32)
bsupply supply supply_series i = header ? 0.01*ln(1 + exp(v(supply, supply_series)/0.01)) : v(supply, supply_series)
ssupply supply_series rail supply_on 0 fc_bench_switch
vsupply_on supply_on 0 pwl(0 0 {close_us*1u} 0 {close_us*1u + 10n} 1)

* switch-in moment for the control block, which cannot read a .param
vton ton 0 {ton_us}

* 3 us after the ramp: a keeper that the zap left set shows within the ramp, and the timer clears it within 5 us
.tran 2n {(close_us + ramp_us + 3)*1u} uic
.save v(ton) v(vdd) v(xdut.gate) v(xdut.xdrv.hold) i(vport)

.control
run
let close = (0.1 + v(ton)[0])*1u
let last = length(time) - 1
let stop = time[last]

* state left by the zap when the supply closes
meas tran vdd_ton find v(vdd) at=$&close
meas tran hold_ton find v(xdut.xdrv.hold) at=$&close
meas tran gate_ton find v(xdut.gate) at=$&close

* clamp conduction is current into the port; the rail's own discharge into the closing supply flows out of it
meas tran ipeak max i(vport) from=$&close to=$&stop
let ipeak_ma = ipeak*1e3
meas tran gate_ramp max v(xdut.gate) from=$&close to=$&stop
let iend_ua = i(vport)[last]*1e6
print ipeak_ma hold_ton gate_ramp iend_ua vdd_ton gate_ton
.endc
.end
