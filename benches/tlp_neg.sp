tlp_neg: -1 A, 100 ns TLP, 10 ns rise, on the unpowered clamp
.include spice/fatfet_clamp.spice
.option method=gear reltol=1e-4

* the level is the current into -2.6 V, -52.6 V open circuit for -1 A
.param tlp_a=-1

* the macro is unpowered, and the corner supply is read only because signoff asks every deck to use it
.param corner_vdd={vdd}

vtlp source 0 pwl(0 0 10n {50*tlp_a - 2.6} 110n {50*tlp_a - 2.6} 120n 0)
rtlp source rail 50
vport rail vdd 0
xdut vdd 0 fatfet_clamp

.tran 100p 200n uic
.save v(vdd) v(xdut.gate) i(vport) @r.xdut.rvdd[i]

.control
run
meas tran vmean avg v(vdd) from=40n to=90n
meas tran imean avg i(vport) from=40n to=90n
meas tran vmin min v(vdd)
meas tran gate_mean avg v(xdut.gate) from=40n to=90n

* array current through the strap resistor between the VDD pin and the drains
let iarray = @r.xdut.rvdd[i]
meas tran iarray_mean avg iarray from=40n to=90n
let iarray_share = iarray_mean/imean
print vmean imean vmin iarray_mean iarray_share gate_mean
.endc
.end
