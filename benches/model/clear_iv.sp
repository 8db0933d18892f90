clear_iv: timer clear PMOS M24 current into KB over source-gate and source-drain voltage
.option reltol=1e-4

* TIMERB and KB forced with the source at 3 V; KBN held at VSS and DET, GATE and RELB on VDD, so
* the other devices on KB are off and the column with TIMERB on the source holds their leakage alone
vvdd vdd 0 3
vtimerb xclear.timerb 0 0
vkb xclear.kb 0 0
vkbn xclear.kbn 0 0
xclear vdd vdd vdd vdd 0 fc_gate_driver

.control
* TIMERB from 3.5 down to 0 V is vsg from -0.5 to 3 V, KB likewise for vsd
dc vtimerb 0 3.5 0.1 vkb 0 3.5 0.1
let ikb = i(vkb)
wrdata clear_iv.dat ikb
.endc
.end
