* fatfet-clamp top level
.subckt fatfet_clamp VDD VSS

* rails from the ports to the array
* metal5 and topmetal1 straps plus via1 to topvia1 cuts, hand estimate from the floorplan
rvdd VDD vddi fc_rail_wire r=30m
rvss VSS vssi fc_rail_wire r=30m
.model fc_rail_wire r tnom=25 tc1=3.5e-3

xdet vddi det vssi fc_rc_detector
xtrig vddi det mem relb gate fc_trigger
xdrv vddi gate relb vssi fc_gate_driver
xrel vddi det relb mem vssi fc_release
xbig vddi gate vssi fc_bigfet_array

* wire loads
* gate bus across the array until extraction replaces it
cgate gate vssi 300f
cdet det vssi 10f
crelb relb vssi 10f
cmem mem vssi 10f

.ends fatfet_clamp
