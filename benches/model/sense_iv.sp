sense_iv: HOLD current of the gate driver over SENSE and HOLD, with the source of the sense PMOS at 3 V
.option reltol=1e-4

* SENSE and HOLD forced; KB held at VDD, so PD follows HOLD as in the clamp
vvdd vdd 0 3
vsense xsense.sense 0 0
vhold xsense.hold 0 0
xsense vdd vdd 0 0 0 fc_gate_driver
esense_kb xsense.kb 0 vdd 0 1

.control
* SENSE from 3.5 down to 0 V is vsg from -0.5 to 3 V, HOLD likewise for vsd
dc vsense 0 3.5 0.1 vhold 0 3.5 0.1
let ihold = i(vhold)
wrdata sense_iv.dat ihold
.endc
.end
