vftlp: 1 A very-fast TLP, 1.8 ns rise and fall, on the unpowered clamp
.include spice/fatfet_clamp.spice
.option method=gear reltol=1e-4

* the level is the current into 2.6 V, 52.6 V open circuit into 50 ohm for 1 A
.param tlp_a=1
.param rise_ns=1.8
vtlp source 0 pwl(0 0 {rise_ns*1n} {50*tlp_a + 2.6} {(rise_ns + 5)*1n} {50*tlp_a + 2.6} {(2*rise_ns + 5)*1n} 0)
rtlp source rail 50
vport rail vdd 0
xdut vdd 0 fatfet_clamp
vrise rise 0 {rise_ns}

.tran 10p 30n uic
.save v(vdd) v(rise) v(xdut.gate) i(vport)

.control
run
meas tran vpeak max v(vdd)
let flat_start = (v(rise)[0] + 2.2)*1n
let flat_end = (v(rise)[0] + 5)*1n
meas tran iflat avg i(vport) from=$&flat_start to=$&flat_end
print vpeak iflat

* trigger tracking as VDD passes 1 V, on pulses that reach it
if vpeak gt 1
  meas tran t_1v when v(vdd)=1 rise=1
  meas tran gate_at_1v find v(xdut.gate) at=t_1v
  print gate_at_1v
end
.endc
.end
