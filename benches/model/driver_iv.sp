driver_iv: gate driver currents into GATE with KB forced, and the keeper trip
.option reltol=1e-4

vvdd vdd 0 0
vgate gate 0 0

* keeper clear, release done: standing pull-down and bleed
vclear gate gate_clear 0
xclear vdd gate_clear 0 0 fc_gate_driver
eclear_kb xclear.kb 0 vdd 0 1

* keeper clear, release not done: the stack adds to it
vstack gate gate_stack 0
estack_relb relb_stack 0 vdd 0 1
xstack vdd gate_stack relb_stack 0 fc_gate_driver
estack_kb xstack.kb 0 vdd 0 1

* keeper set: feedback PMOS against the bleed
vset gate gate_set 0
eset_relb relb_set 0 vdd 0 1
xset vdd gate_set relb_set 0 fc_gate_driver
vset_kb xset.kb 0 0

* keeper inverter left free for its trip, release not done
vtrip gate gate_trip 0
etrip_relb relb_trip 0 vdd 0 1
xtrip vdd gate_trip relb_trip 0 fc_gate_driver

.control
dc vgate 0 3.5 0.1 vvdd 0 3.2 0.1
let iclear = i(vclear)
let istack = i(vstack)
let iset = i(vset)
let kb = v(xtrip.kb)
wrdata driver_iv.dat iclear istack iset kb
.endc
.end
