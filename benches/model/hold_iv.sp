hold_iv: current that holds KB down in a set keeper, over KB and VDD
.option reltol=1e-4

* KB swept with DET, GATE and RELB on VDD; TIMER at 0.45 VDD loads KBN through R3 as near the timer's trip,
* and TIMERB on VDD keeps M24 off; a second driver has GATE 0.1 V below VDD
vvdd vdd 0 0
vkb sweep 0 0
vhold sweep xhold.kb 0
xhold vdd vdd vdd vdd 0 fc_gate_driver
ehold_timer xhold.timer 0 vdd 0 0.45
ehold_timerb xhold.timerb 0 vdd 0 1
vlow sweep xlow.kb 0
vgate_low vdd gate_low 0.1
xlow vdd vdd gate_low vdd 0 fc_gate_driver
elow_timer xlow.timer 0 vdd 0 0.45
elow_timerb xlow.timerb 0 vdd 0 1

.control
* KB below VSS recovers through the keeper's NMOS in weak inversion, so KB steps by 20 mV
dc vkb -0.3 1.5 0.02 vvdd 0 3.2 0.1
let ihold = i(vhold)
let ihold_low = i(vlow)
wrdata hold_iv.dat ihold ihold_low
.endc
.end
