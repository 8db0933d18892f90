release_collapse: current drawn out of POR over VDD and POR, for the collapse detector's drain
.option reltol=1e-4

vvdd vdd 0 0
vpor por 0 0
vforce por xrel.por 0
xrel vdd relb 0 fc_release

* next stage on RELB, as in the clamp
crelb relb 0 10f
xdriver vdd vdd 0 relb 0 fc_gate_driver

.control
dc vvdd 0 1.6 0.05 vpor 0 1.6 0.05
let ipor = i(vforce)
wrdata release_collapse.dat ipor
.endc
.end
