* run at tt, 1.2 V, 25 C
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1
.temp 25
.param vdd=1.2
.include cells.spice
.subckt fatfet_clamp VDD VSS
xbig VDD gate VSS fc_bigfet_array
xdrv VDD gate relb VSS fc_gate_driver
.ends fatfet_clamp
vsupply supply 0 pwl(0 0 10u 1.32)
vport supply vdd 0
xdut vdd 0 fatfet_clamp
.tran 10n 30u uic
.save v(vdd) v(xdut.gate) v(xdut.relb) v(xdut.xdrv.kb) i(vport)
.control
run
meas tran ipeak max i(vport)
meas tran gate_max max v(xdut.gate)
meas tran kb_min min v(xdut.xdrv.kb)
meas tran relb_end find v(xdut.relb) at=29u
print ipeak gate_max kb_min relb_end
.endc
.end
