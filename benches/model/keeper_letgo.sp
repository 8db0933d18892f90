keeper_letgo: the clamp drains its own 1 nF rail after an unpowered 1 A stress, release held off
.option method=gear reltol=1e-4

* 52.6 V behind 50 ohm, switched off at 1.6 us while the source is still high
vstress stress 0 pwl(0 0 10n 52.6)
rstress stress stress_series 50
sstress stress_series vdd stress_on 0 fc_bench_switch
vstress_on stress_on 0 pwl(0 1 1.6u 1 1.601u 0)
.model fc_bench_switch sw vt=0.5 vh=0 ron=0.1 roff=1e12
cdecouple vdd 0 1n

* every block but the release, whose output stays with VDD
erelb relb 0 vdd 0 1
xdet vdd det 0 fc_rc_detector
xtrig vdd det gate fc_trigger
xdrv vdd det gate relb 0 fc_gate_driver
xbig vdd gate 0 fc_bigfet_array

.tran 2n 5u uic
.save v(vdd) v(gate) v(xdrv.kb)

.control
run
meas tran vdd_1u5 find v(vdd) at=1.5u
meas tran gate_1u5 find v(gate) at=1.5u
let gate_drop = vdd_1u5 - gate_1u5
meas tran t_letgo when v(gate)=0.3 fall=1 from=1.6u
meas tran letgo_v find v(vdd) at=t_letgo

* KB is pushed below VSS through its capacitor to VDD as the rail falls
meas tran kb_1u5 find v(xdrv.kb) at=1.5u
meas tran kb_early find v(xdrv.kb) at=1.6015u
meas tran vdd_early find v(vdd) at=1.6015u
let kb_coupling = (kb_early - kb_1u5)/(vdd_early - vdd_1u5)
print letgo_v gate_drop kb_coupling
.endc
.end
