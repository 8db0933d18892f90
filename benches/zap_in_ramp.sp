zap_in_ramp: 2 kV HBM inside the specified 10 us power-up ramp, on a rail fed by a header that can only source
.include spice/fatfet_clamp.spice
.option method=gear reltol=1e-4
.param hbm_kv=2 zap_us=2

* supply ramped from 0 to 1.32 V in 10 us through a header that only sources, 1 ohm when on, 5 nH and 1 nF
vsupply supply 0 pwl(0 0 10u 1.32)
bheader supply header_out i = 0.01*ln(1+exp(v(supply,header_out)/0.01))
lpackage header_out rail 5n
cdecouple rail 0 1n
vport rail vdd 0
xdut vdd 0 fatfet_clamp

* tester network, switched onto the rail at zap_us
* the switch control ramps over 10 ns: a 1 ns ramp stalls the timestep on the extracted core at the switching instant
chbm charge 0 100p ic={hbm_kv*1000}
shbm charge charge_on zap 0 fc_bench_switch
lhbm charge_on series 7.5u
rhbm series rail 1.5k
vzap zap 0 pwl(0 0 {zap_us*1u} 0 {zap_us*1u + 10n} 1)
.model fc_bench_switch sw vt=0.5 vh=0 ron=0.1 roff=1e12

* zap moment for the control block, which cannot read a .param
vmoment moment 0 {zap_us}

* 7 us after the zap: the current 6 us after it, and a let-go up to then
.tran 1n {zap_us*1u + 7u} uic
.save v(moment) v(vdd) v(xdut.relb) i(vport)

.control
run
let zap = v(moment)[0]*1u
let last = length(time) - 1
let stop = time[last]
meas tran vdd_zap find v(vdd) at=$&zap
meas tran vpeak max v(vdd) from=$&zap to=$&stop

* clamp current 6 us after the zap
let after = zap + 6u
meas tran i_after find i(vport) at=$&after
let i_after_ua = i_after*1e6

* time from the zap until the clamp current last falls through 100 uA
* a clamp still above 100 uA at the end of the run reads the whole run after the zap
let iclamp = i(vport)
let held_us = (stop - zap)*1e6
if iclamp[last] lt 100e-6
  meas tran tletgo when iclamp=100e-6 fall=last
  let held_us = (tletgo - zap)*1e6
end

* charge the clamp takes over that time
let letgo = zap + held_us*1e-6
meas tran charge integ iclamp from=$&zap to=$&letgo
let charge_uc = charge*1e6

* the release must not be what ended the hold: RELB stays within 0.3 V of VDD until the let-go
let relb_below = v(vdd) - v(xdut.relb)
meas tran relb_drop max relb_below from=$&zap to=$&letgo
let errors = relb_drop gt 0.3
print vpeak i_after_ua held_us charge_uc vdd_zap relb_drop errors
.endc
.end
