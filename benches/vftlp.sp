vftlp: 1 A very-fast TLP, 1.8 ns rise, on the unpowered clamp
.include spice/fatfet_clamp.spice
.option method=gear reltol=1e-4

* the level is the current into 2.6 V, 52.6 V open circuit into 50 ohm for 1 A
.param tlp_a=1
vtlp source 0 pwl(0 0 1.8n {50*tlp_a + 2.6} 6.8n {50*tlp_a + 2.6} 8.6n 0)
rtlp source rail 50
vport rail vdd 0
xdut vdd 0 fatfet_clamp

.tran 10p 30n uic
.save v(vdd) v(xdut.gate) i(vport)

.control
run
meas tran vpeak max v(vdd)
meas tran iflat avg i(vport) from=4n to=6.8n
print vpeak iflat

* trigger tracking as VDD passes 1 V, on pulses that reach it
if vpeak gt 1
  meas tran t_1v when v(vdd)=1 rise=1
  meas tran gate_at_1v find v(xdut.gate) at=t_1v
  print gate_at_1v
end
.endc
.end
