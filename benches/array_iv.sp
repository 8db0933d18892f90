array_iv: the bigfet array alone at the hbm peak current, gate on the drain

* norton source, 1.33 A with 10 kOhm across it
istress 0 vdd 1.33
rsource vdd 0 10k
xdut vdd vdd 0 fc_bigfet_array

.control
op
let vclamp = v(vdd)
print vclamp
.endc
.end
