release_delay: Schmitt switching time at the corner supply and at 0.5 V, POR stepped to 90% of the supply
.option method=gear reltol=1e-4
.param low_supply=0.5

* POR forced through 1 kohm from 0 to 90% of each supply at 20 us, after the stage has settled
vnominal nominal_source 0 {vdd}
rnominal nominal_source nominal 1
xnominal nominal nominal_relb 0 fc_release
cnominal_relb nominal_relb 0 10f
xnominal_driver nominal nominal 0 nominal_relb 0 fc_gate_driver
vnominal_force nominal_force 0 pwl(0 0 20u 0 20.001u {0.9*vdd})
rnominal_force nominal_force xnominal.por 1k

vlow low_source 0 {low_supply}
rlow low_source low 1
xlow low low_relb 0 fc_release
clow_relb low_relb 0 10f
xlow_driver low low 0 low_relb 0 fc_gate_driver
vlow_force low_force 0 pwl(0 0 20u 0 20.001u {0.9*low_supply})
rlow_force low_force xlow.por 1k

.tran 1n 60u
.save v(nominal) v(nominal_relb) v(low) v(low_relb)

.control
run
let nominal_half = 0.5*v(nominal)
let low_half = 0.5*v(low)
meas tran t_nominal when v(nominal_relb)=nominal_half fall=1 td=20u
meas tran t_low when v(low_relb)=low_half fall=1 td=20u
let delay_nominal = t_nominal - 20.0005u
let delay_low = t_low - 20.0005u
print delay_nominal delay_low
.endc
.end
