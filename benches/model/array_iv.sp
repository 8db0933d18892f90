array_iv: BigFET array drain current over gate-source and drain-source voltage
.option reltol=1e-4

vdrain drain 0 0
vgate gate 0 0
xbig drain gate 0 fc_bigfet_array

.control
* the drain sweep reaches below VSS for negative stress
dc vdrain -1 3.2 0.1 vgate -0.5 3.2 0.1
let iarray = -i(vdrain)
wrdata array_iv.dat iarray
.endc
.end
