inverter_iv: currents of the keeper inverter M10 and M11 into KBN and of the timer inverter M22 and M23 into TIMERB
.option reltol=1e-4

* input and output forced; each NMOS is read with VDD on the output and each PMOS with the VSS pin on
* the output, so the other device of the pair has no drain-source voltage
vinput input 0 0
voutput output 0 0
vp_vdd p_vdd 0 3
ep_vss p_vss 0 output 0 1

* M11 and M10: KB in, KBN out, TIMER on KBN so that R3 carries nothing
xkn output output output output 0 fc_gate_driver
vkn_kb input xkn.kb 0
vkn_kbn output xkn.kbn 0
vkn_timer output xkn.timer 0
xkp p_vdd p_vdd p_vdd p_vdd p_vss fc_gate_driver
vkp_kb input xkp.kb 0
vkp_kbn output xkp.kbn 0
vkp_timer output xkp.timer 0

* M23 and M22: TIMER in, TIMERB out
xtn output output output output 0 fc_gate_driver
vtn_timer input xtn.timer 0
vtn_timerb output xtn.timerb 0
xtp p_vdd p_vdd p_vdd p_vdd p_vss fc_gate_driver
vtp_timer input xtp.timer 0
vtp_timerb output xtp.timerb 0

.control
* output fastest, both from 0 to 3.5 V
dc voutput 0 3.5 0.05 vinput 0 3.5 0.05
let kbn_nmos = i(vkn_kbn)
let kbn_pmos = -i(vkp_kbn)
let timerb_nmos = i(vtn_timerb)
let timerb_pmos = -i(vtp_timerb)
wrdata inverter_iv.dat kbn_nmos kbn_pmos timerb_nmos timerb_pmos
.endc
.end
