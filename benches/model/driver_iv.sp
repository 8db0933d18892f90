driver_iv: gate driver currents and trips over a swept voltage and VDD, with KB, PD, HOLD or KBN forced
.option reltol=1e-4

* vsweep sets GATE, DET, HOLD, KBN or PD in each instance, from below VSS for the junctions on GATE
vvdd vdd 0 0
vsweep sweep 0 0

* keeper clear on a 3.5 V supply, PD on the swept VDD: pull-down and bleed, with no GATE junction forward
vclear_vdd clear_vdd 0 3.5
vclear sweep gate_clear 0
xclear clear_vdd clear_vdd gate_clear 0 0 fc_gate_driver
eclear_kb xclear.kb 0 clear_vdd 0 1
eclear_pd xclear.pd 0 vdd 0 1

* keeper set, PD at VSS: feedback PMOS against the bleed
vset sweep gate_set 0
xset vdd vdd gate_set vdd 0 fc_gate_driver
vset_kb xset.kb 0 0
vset_pd xset.pd 0 0

* KB held at half the supply, set path armed (DET at VSS), release not done: net current out of KB
* TIMER is held at VSS, where it stands while the keeper sets; at DC it would follow KBN and turn M24 on
vkeeper sweep gate_keeper 0
xkeeper vdd 0 gate_keeper vdd 0 fc_gate_driver
ekeeper_kb kb_half 0 vdd 0 0.5
vkeeper_kb kb_half xkeeper.kb 0
vkeeper_timer xkeeper.timer 0 0

* arm inverter on a swept DET
xarm vdd sweep 0 vdd 0 fc_gate_driver

* HOLD forced with the keeper clear: its drain, and the NOR's trip on PD
vhold sweep xhold.hold 0
xhold vdd vdd 0 0 0 fc_gate_driver
ehold_kb xhold.kb 0 vdd 0 1

* the same with the set path armed (DET at VSS), where M21 drains HOLD too
vhold_armed sweep xarmed.hold 0
xarmed vdd 0 0 0 0 fc_gate_driver
earmed_kb xarmed.kb 0 vdd 0 1

* KBN forced with HOLD at VSS: the NOR's trip on KBN
vkbn sweep xkbn.kbn 0
xkbn vdd vdd 0 0 0 fc_gate_driver
vkbn_hold xkbn.hold 0 0

* PD forced with KB on VDD and HOLD at VSS: the NOR's pull-up current into PD
vpd sweep xpd.pd 0
xpd vdd vdd 0 0 0 fc_gate_driver
epd_kb xpd.kb 0 vdd 0 1
vpd_hold xpd.hold 0 0

.control
dc vsweep -0.5 3.5 0.05 vvdd 0 3.2 0.1
let iclear = i(vclear)
let iset = i(vset)
let ikeeper = i(vkeeper_kb)
let arm = v(xarm.arm)
let ihold = i(vhold)
let pd_hold = v(xhold.pd)
let ihold_armed = i(vhold_armed)
let pd_kbn = v(xkbn.pd)
let ipd = -i(vpd)
wrdata driver_iv.dat iclear iset ikeeper arm ihold pd_hold ihold_armed pd_kbn ipd
.endc
.end
