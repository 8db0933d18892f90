vftlp_powered: 1 A very-fast TLP on a powered rail fed by a supply that can only source
.include spice/fatfet_clamp.spice
.option method=gear reltol=1e-4

* powering=0: zap at 40 us on the released rail after a 10 us ramp
* powering=1: zap 1 us after a 2 us ramp, before the release
.param powering=0
.param ramp_us={powering ? 2 : 10}
.param zap_us={powering ? 3 : 40}

* supply through a header that only sources, 5 nH of package and 1 nF of decoupling
vsupply supply 0 pwl(0 0 {ramp_us*1u} {vdd})
bheader supply package i = 0.01*ln(1+exp(v(supply,package)/0.01))
lpackage package rail 5n
cdecouple rail 0 1n
vport rail vdd 0
xdut vdd 0 fatfet_clamp
vmoment moment 0 {zap_us}

* 52.6 V open circuit into 50 ohm, 1.8 ns rise, 5 ns flat top
* the line is switched on just before the pulse, so its 50 ohm does not load the rail beforehand
.param tlp_a=1
.param open_v={50*tlp_a + 2.6}
vtlp source 0 pwl(0 0 {zap_us*1u} 0 {zap_us*1u + 1.8n} {open_v} {zap_us*1u + 6.8n} {open_v} {zap_us*1u + 8.6n} 0)
stlp source line control 0 fc_bench_switch
rtlp line rail 50
vcontrol control 0 pwl(0 0 {zap_us*1u - 1n} 0 {zap_us*1u} 1)
.model fc_bench_switch sw vt=0.5 vh=0 ron=0.1 roff=1e12

* the pulse corners are breakpoints, so a 10 ns step bound keeps the 40 us run short; its peak is within 1 mV of a 1 ns bound
.tran 10n {zap_us*1u + 30n} uic
.save v(moment) v(vdd) v(xdut.gate) v(xdut.relb) v(xdut.xdrv.kb) i(vport)

.control
run
let zap = v(moment)[0]*1u
let before = zap - 10n

* state just before the zap
meas tran vdd_zap find v(vdd) at=$&before
meas tran relb_zap find v(xdut.relb) at=$&before
meas tran kb_zap find v(xdut.xdrv.kb) at=$&before
meas tran vpeak max v(vdd) from=$&zap
if v(moment)[0] lt 10
  let vpeak_powering = vpeak
  let errors = relb_zap lt (vdd_zap - 0.3)
  print vpeak_powering relb_zap kb_zap errors
else
  let vpeak_powered = vpeak
  print vpeak_powered relb_zap kb_zap
end
.endc
.end
