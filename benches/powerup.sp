powerup: vdd ramped 0 to 1.32 V through 1 ohm, 10 us unless ramp_us is set
.include spice/fatfet_clamp.spice
.option method=gear reltol=1e-4
.param ramp_us=10

* the ramp ends at 1.32 V at every corner
vsupply supply 0 pwl(0 0 {ramp_us*1u} 1.32)
rsupply supply rail 1
vport rail vdd 0
xdut vdd 0 fatfet_clamp

* ramp time for the control block, which cannot read a .param
vramp ramp 0 {ramp_us}
rramp ramp 0 1meg

* a keeper that its timer clears against the 1 ohm supply can stand near its trip for microseconds at a
* 10 ns step, where it takes 0.15 us at 1 ns; the model's comparison sets step_ns=1
.param step_ns=10
.tran {step_ns*1n} {ramp_us*1u + 20u} uic
.save v(vdd) v(ramp) v(xdut.gate) v(xdut.relb) v(xdut.xdrv.kb) i(vport)

.control
run
let ramp_end = v(ramp)[0]*1e-6
let stop = ramp_end + 20e-6 - 10e-9
let iclamp = abs(i(vport))
meas tran ipeak max iclamp
let ipeak_ma = ipeak*1e3

* settle window opens 5 us after vdd reaches 90%
let settle_start = 0.9*ramp_end + 5e-6
meas tran isettle max iclamp from=$&settle_start to=$&stop
let isettle_ua = isettle*1e6

* wake current over the first 10 us
meas tran imean avg iclamp from=1u to=10u
let imean_ua = imean*1e6

* time from the start of the ramp until the clamp current last falls through 100 uA
* a clamp still above 100 uA at the end of the run reads the whole run, since it never let go in it
let release_us = 0
let iclamp_last = iclamp[length(time) - 1]
if iclamp_last gt 100e-6
  let release_us = time[length(time) - 1]*1e6
else
  if ipeak gt 100e-6
    meas tran trelease when iclamp=100e-6 fall=last
    let release_us = trelease*1e6
  end
end

meas tran gate_max max v(xdut.gate)
meas tran kb_min min v(xdut.xdrv.kb) from=$&ramp_end to=$&stop
meas tran gate_end find v(xdut.gate) at=$&stop
meas tran relb_end find v(xdut.relb) at=$&stop
print ipeak_ma isettle_ua imean_ua release_us gate_max kb_min gate_end relb_end
.endc
.end
