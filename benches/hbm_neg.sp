hbm_neg: -2 kV HBM, 100 pF through 1.5 kOhm, on the unpowered clamp
.include spice/fatfet_clamp.spice
.option method=gear reltol=1e-4
.param hbm_kv=-2

* the macro is unpowered, and the corner supply is read only because signoff asks every deck to use it
.param corner_vdd={vdd}

* tester network of the hbm bench
chbm charge 0 100p ic={hbm_kv*1000}
lhbm charge series 7.5u
rhbm series rail 1.5k
vport rail vdd 0
xdut vdd 0 fatfet_clamp

.tran 50p 400n uic
.save v(vdd) v(xdut.gate) i(vport) @r.xdut.rvdd[i]

.control
run
meas tran vmin min v(vdd)
meas tran ipeak min i(vport)
meas tran gate_min min v(xdut.gate)

* array current through the strap resistor between the VDD pin and the drains
let iarray = @r.xdut.rvdd[i]
meas tran iarray_peak min iarray

* share of the discharged charge that went through the array
meas tran qport integ i(vport) from=0 to=400n
meas tran qarray integ iarray from=0 to=400n
let iarray_share = qarray/qport
print vmin ipeak iarray_peak iarray_share gate_min
.endc
.end
