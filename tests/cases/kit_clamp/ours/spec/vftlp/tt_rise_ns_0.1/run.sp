* run at tt, 1.2 V, 25 C
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.option seed=1
.temp 25
.param vdd=1.2
.param rise_ns=0.1
.include cells.spice
.param tlp_a=1
.param rise_ns=1.8
xdut vdd 0 fatfet_clamp
.param vdd=1.2
.param rise_ns=0.1
.end
