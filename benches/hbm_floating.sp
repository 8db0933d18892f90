hbm_floating: 2 kV HBM on the released rail, fed by a supply that can only source
.include spice/fatfet_clamp.spice
.option method=gear reltol=1e-4
.param hbm_kv=2

* supply ramped to vdd in 10 us and left connected
* the header only sources, so the zap lifts the rail off it and the rail floats on its decoupling
vsupply supply 0 pwl(0 0 10u {vdd})
bheader supply package i = 0.01*ln(1+exp(v(supply,package)/0.01))
lpackage package rail 5n
cdecouple rail 0 1n
vport rail vdd 0
xdut vdd 0 fatfet_clamp

* tester network, switched onto the rail at 40 us
* the switch control ramps over 10 ns: a 1 ns ramp stalls the timestep on the extracted core at the switching instant
chbm charge 0 100p ic={hbm_kv*1000}
shbm charge charge_on zap 0 fc_bench_switch
lhbm charge_on series 7.5u
rhbm series rail 1.5k
vzap zap 0 pwl(0 0 40u 0 40.01u 1)
.model fc_bench_switch sw vt=0.5 vh=0 ron=0.1 roff=1e12

.tran 1n 45u uic
.save v(vdd) v(xdut.gate) v(xdut.relb) v(xdut.xdrv.kb) i(vport)

.control
run
meas tran relb_zap find v(xdut.relb) at=39.99u
meas tran kb_zap find v(xdut.xdrv.kb) at=39.99u

* turn-on apart from the late climb
meas tran vpeak_early max v(vdd) from=40u to=40.2u
meas tran vpeak max v(vdd) from=40u to=45u
meas tran vdd_5us find v(vdd) at=45u
meas tran gate_5us find v(xdut.gate) at=45u
print vpeak_early vpeak vdd_5us gate_5us relb_zap kb_zap
.endc
.end
