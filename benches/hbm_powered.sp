hbm_powered: 2 kV HBM on the powered rail, supply through 1 ohm and 5 nH
.include spice/fatfet_clamp.spice
.option method=gear reltol=1e-4
.param hbm_kv=2

* supply ramped to vdd in 10 us, released long before the zap
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply supply_series 1
lsupply supply_series rail 5n
vport rail vdd 0
xdut vdd 0 fatfet_clamp
vnominal nominal 0 {vdd}

* tester network, switched onto the rail at 40 us
chbm charge 0 100p ic={hbm_kv*1000}
shbm charge charge_on zap 0 fc_bench_switch
lhbm charge_on series 7.5u
rhbm series rail 1.5k
vzap zap 0 pwl(0 0 40u 0 40.001u 1)
.model fc_bench_switch sw vt=0.5 vh=0 ron=0.1 roff=1e12

.tran 1n 45.5u uic
.save v(vdd) v(nominal) v(xdut.gate) v(xdut.relb) i(vport)

.control
run
meas tran vpeak max v(vdd) from=40u to=45.5u
meas tran vdd_5us find v(vdd) at=45u
meas tran gate_5us find v(xdut.gate) at=45u
meas tran iport_5us find i(vport) at=45u
let iport_5us_ma = iport_5us*1e3
meas tran relb_zap find v(xdut.relb) at=39.9u
print vpeak vdd_5us gate_5us iport_5us_ma relb_zap
.endc
.end
