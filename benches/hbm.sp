hbm: 2 kV, 100 pF through 1.5 kOhm on the unpowered clamp
.include spice/fatfet_clamp.spice
.option method=gear reltol=1e-4
.param hbm_kv=2
.param lhbm=7.5u

* tester network
* 7.5 uH gives a 10 to 90% rise under 10 ns into a short
chbm charge 0 100p ic={hbm_kv*1000}
lhbm charge series {lhbm}
rhbm series rail 1.5k
vport rail vdd 0
xdut vdd 0 fatfet_clamp

* same network into 1 ohm, for the rise time
cshort charge2 0 100p ic={hbm_kv*1000}
lshort charge2 series2 {lhbm}
rshort_series series2 short 1.5k
rshort short 0 1

.tran 50p 400n uic
.save v(vdd) v(short) v(xdut.gate) i(vport)

.control
run
meas tran vpeak max v(vdd)
meas tran ishort_peak max v(short)
let i10 = 0.1*ishort_peak
let i90 = 0.9*ishort_peak
meas tran t10 when v(short)=i10 rise=1
meas tran t90 when v(short)=i90 rise=1
let rise_ns = (t90 - t10)*1e9
meas tran ipeak max i(vport)
meas tran gate_peak max v(xdut.gate)
print vpeak rise_ns ipeak gate_peak ishort_peak
.endc
.end
