* fatfet-clamp top level
.subckt fatfet_clamp VDD VSS

* array wiring from the pins to the devices, from the drawn squares and cut counts
* vdd side: cont 4.3 + via1 2.9 + strips and via2 6.7 + via3 3.5 + metal4 0.5 + via4 5.5 + fingers 7.0 + topvia1 3.3 + rail 1.2 = 35 mohm
* vss side: cont 5.1 + via1 3.4 + strips and via2 7.9 + via3 3.5 + metal4 0.5 + via4 5.5 + fingers 7.0 + topvia1 3.3 + rail 1.2 = 37 mohm
* with every cut at the maximum resistance of the process specification the two sides sum to 127 mohm,
* taken here in the ratio of the typical sums: 62 mohm on the vdd side and 65 mohm on the vss side
* the corner parameter wire picks the typical sums (0) or the maximum (1)
* the array's topmetal1 rails are the macro's pins, so the other blocks tap VDD and VSS directly
rvdd VDD vdd_array fc_rail_wire r={35m + wire*27m}
rvss vss_array VSS fc_rail_wire r={37m + wire*28m}
.model fc_rail_wire r tnom=25 tc1=3.5e-3

xdet VDD det VSS fc_rc_detector
xtrig VDD det gate fc_trigger
xdrv VDD det gate relb VSS fc_gate_driver
xrel VDD relb VSS fc_release
xbig vdd_array gate vss_array fc_bigfet_array

* wiring between blocks; the gate bus across the array is in its extraction
cgate gate VSS 10f
cdet det VSS 10f
crelb relb VSS 10f

.ends fatfet_clamp
