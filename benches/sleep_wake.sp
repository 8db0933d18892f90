sleep_wake: power-gated rail put to sleep and woken through a header that can only source
.include spice/fatfet_clamp.spice
.option method=gear reltol=1e-4
.param toff_us=10 ramp_us=2 rload=10k

* header from the always-on supply, modelled as 1 ohm that only sources current
vsupply supply 0 pwl(0 0 10u {vdd} 40u {vdd} 40.001u 0 {40u+toff_us*1u} 0 {40u+(toff_us+ramp_us)*1u} {vdd})
bheader supply rail i = 0.01*ln(1+exp(v(supply,rail)/0.01))
cdecouple rail 0 1n
rload rail 0 {rload}
vport rail vdd 0
xdut vdd 0 fatfet_clamp
vtwake twake 0 {40+toff_us}
vtend tend 0 {40+toff_us+ramp_us+19.9}

.tran 10n {40u+(toff_us+ramp_us+20)*1u} uic
.save v(twake) v(tend) v(vdd) v(xdut.gate) i(vport)

.control
run
let twake = v(twake)[0]*1u
let tend = v(tend)[0]*1u
meas tran vdd_sleep find v(vdd) at=$&twake
meas tran iclamp_peak max i(vport) from=$&twake to=$&tend
meas tran gate_peak max v(xdut.gate) from=$&twake to=$&tend
meas tran iclamp_end find i(vport) at=$&tend
let iwake_ma = iclamp_peak*1e3
let iend_ua = iclamp_end*1e6
print vdd_sleep iwake_ma gate_peak iend_ua
.endc
.end
