trigger_iv: trigger PMOS current into GATE over source-gate and source-drain voltage
.option reltol=1e-4

* source and well at a fixed 3 V, so DET and GATE set vsg and vsd
vvdd vdd 0 3
vdet det 0 0
vgate gate 0 0
xtrig vdd det gate fc_trigger

.control
* DET from 3.5 down to 0 V is vsg from -0.5 to 3 V, GATE likewise for vsd
dc vdet 0 3.5 0.1 vgate 0 3.5 0.1
let itrig = i(vgate)
wrdata trigger_iv.dat itrig
.endc
.end
