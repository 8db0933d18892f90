tlp: 1 A, 100 ns TLP, 10 ns rise, on the unpowered clamp
.include spice/fatfet_clamp.spice
.option method=gear reltol=1e-4

* the level is the current into 2.6 V, 52.6 V open circuit for 1 A
.param tlp_a=1

vtlp source 0 pwl(0 0 10n {50*tlp_a + 2.6} 110n {50*tlp_a + 2.6} 120n 0)
rtlp source rail 50
vport rail vdd 0
xdut vdd 0 fatfet_clamp

.tran 100p 200n uic
.save v(vdd) v(xdut.gate) i(vport)

.control
run
meas tran vmean avg v(vdd) from=40n to=90n
meas tran imean avg i(vport) from=40n to=90n
meas tran vpeak max v(vdd)
print vmean imean vpeak
.endc
.end
