passives: resistors of the detector, bleed, sense and timer, rail resistance, and node capacitances of the clamp and driver
.option reltol=1e-4
.include spice/fatfet_clamp.spice

* detector resistor with DET held at 0 V
vdet_vdd det_vdd 0 {vdd}
xdet det_vdd det_node 0 fc_rc_detector
vdet_hold det_node 0 0

* bleed with VDD, DET, KB and RELB at 0, so only the rhigh conducts
vbleed_gate bleed_gate 0 0.2
xbleed 0 0 bleed_gate 0 0 fc_gate_driver
vbleed_kb xbleed.kb 0 0

* timer resistor with KB on VDD, so KBN sits on VSS, and TIMER held at 0.2 V
vtimer_vdd timer_vdd 0 {vdd}
xtimer timer_vdd timer_vdd 0 timer_vdd 0 fc_gate_driver
vtimer_kb xtimer.kb timer_vdd 0
vtimer_hold xtimer.timer 0 0.2

* whole clamp for its capacitances, GATE held by a source
* PD is held low as it is whenever GATE is high, so the pull-down's gain from VDD through the NOR stays out
vrail rail 0 dc {vdd} ac 0
xdut rail 0 fatfet_clamp
vhold xdut.gate 0 dc 0 ac 0
vhold_pd xdut.xdrv.pd 0 0

* SENSE, HOLD and KB of a powered, idle driver, held at their idle levels
vidle_vdd idle_vdd 0 dc {vdd} ac 0
xidle idle_vdd idle_vdd 0 0 0 fc_gate_driver
vidle_sense xidle.sense 0 dc {vdd} ac 0
vidle_hold xidle.hold 0 dc 0 ac 0
vidle_kb xidle.kb 0 dc {vdd} ac 0

* KBN, TIMERB and PD of a second idle driver; PD is left free in the first, where HOLD drives it
vnodes_vdd nodes_vdd 0 dc {vdd} ac 0
xnodes nodes_vdd nodes_vdd 0 0 0 fc_gate_driver
vnodes_kb xnodes.kb 0 dc {vdd} ac 0
vnodes_kbn xnodes.kbn 0 dc 0 ac 0
vnodes_timerb xnodes.timerb 0 dc {vdd} ac 0
vnodes_pd xnodes.pd 0 dc {vdd} ac 0

* sense resistor, and SENSE's coupling to VDD while the sense PMOS conducts: SENSE and HOLD held at 0 V
vsense_vdd sense_vdd 0 dc {vdd} ac 0
xsense sense_vdd sense_vdd 0 0 0 fc_gate_driver
vsense_hold xsense.sense 0 dc 0 ac 0
vsense_drain xsense.hold 0 0

.control
op
let r_det = v(det_vdd)/(-i(vdet_vdd))
let r_bleed = 0.2/(-i(vbleed_gate))
let r_sense = v(sense_vdd)/i(vsense_hold)
let r_timer = 0.2/(-i(vtimer_hold))
let r_vdd = @r.xdut.rvdd[resistance]
let r_vss = @r.xdut.rvss[resistance]
print r_det r_bleed r_sense r_timer r_vdd r_vss

* capacitances at 100 MHz, GATE held at 0 V (off) and at the supply (on)
* a printed vector loses its plot at the next analysis, so each is echoed at once
let rail_v = v(rail)
set rail_v = "$&rail_v"
alter vhold dc = 0
alter @vrail[acmag] = 1
alter @vhold[acmag] = 0
ac lin 1 100meg 100meg
let c_rail = imag(-i(vrail))/(2*pi*100e6)
let c_gate_vdd = imag(i(vhold))/(2*pi*100e6)
echo "c_rail_off = $&c_rail"
echo "c_gate_vdd_off = $&c_gate_vdd"
alter @vrail[acmag] = 0
alter @vhold[acmag] = 1
ac lin 1 100meg 100meg
let c_gate = imag(-i(vhold))/(2*pi*100e6)
echo "c_gate_off = $&c_gate"

alter vhold dc = $rail_v
alter @vrail[acmag] = 1
alter @vhold[acmag] = 0
ac lin 1 100meg 100meg
let c_rail = imag(-i(vrail))/(2*pi*100e6)
let c_gate_vdd = imag(i(vhold))/(2*pi*100e6)
echo "c_rail_on = $&c_rail"
echo "c_gate_vdd_on = $&c_gate_vdd"
alter @vrail[acmag] = 0
alter @vhold[acmag] = 1
ac lin 1 100meg 100meg
let c_gate = imag(-i(vhold))/(2*pi*100e6)
echo "c_gate_on = $&c_gate"

alter @vhold[acmag] = 0
alter @vidle_hold[acmag] = 1
ac lin 1 100meg 100meg
let c_hold = imag(-i(vidle_hold))/(2*pi*100e6)
echo "c_hold = $&c_hold"
alter @vidle_hold[acmag] = 0
alter @vidle_vdd[acmag] = 1
ac lin 1 100meg 100meg
let c_hold_vdd = imag(i(vidle_hold))/(2*pi*100e6)
echo "c_hold_vdd = $&c_hold_vdd"
alter @vidle_hold[acmag] = 0
alter @vidle_sense[acmag] = 1
ac lin 1 100meg 100meg
let c_sense = imag(-i(vidle_sense))/(2*pi*100e6)
echo "c_sense = $&c_sense"
alter @vidle_sense[acmag] = 0
alter @vidle_vdd[acmag] = 1
ac lin 1 100meg 100meg
let c_sense_vdd = imag(i(vidle_sense))/(2*pi*100e6)
echo "c_sense_vdd = $&c_sense_vdd"
alter @vidle_vdd[acmag] = 0
alter @vsense_hold[acmag] = 1
ac lin 1 100meg 100meg
let c_sense = imag(-i(vsense_hold))/(2*pi*100e6)
echo "c_sense_on = $&c_sense"
alter @vsense_hold[acmag] = 0
alter @vsense_vdd[acmag] = 1
ac lin 1 100meg 100meg
let c_sense_vdd = imag(i(vsense_hold))/(2*pi*100e6)
echo "c_sense_vdd_on = $&c_sense_vdd"
alter @vsense_vdd[acmag] = 0
alter @vidle_hold[acmag] = 0
alter @vidle_kb[acmag] = 1
ac lin 1 100meg 100meg
let c_kb = imag(-i(vidle_kb))/(2*pi*100e6)
echo "c_kb = $&c_kb"
alter @vidle_kb[acmag] = 0
alter @vnodes_kbn[acmag] = 1
ac lin 1 100meg 100meg
let c_kbn = imag(-i(vnodes_kbn))/(2*pi*100e6)
echo "c_kbn = $&c_kbn"
alter @vnodes_kbn[acmag] = 0
alter @vnodes_timerb[acmag] = 1
ac lin 1 100meg 100meg
let c_timerb = imag(-i(vnodes_timerb))/(2*pi*100e6)
echo "c_timerb = $&c_timerb"
alter @vnodes_timerb[acmag] = 0
alter @vnodes_vdd[acmag] = 1
ac lin 1 100meg 100meg
let c_timerb_vdd = imag(i(vnodes_timerb))/(2*pi*100e6)
echo "c_timerb_vdd = $&c_timerb_vdd"
alter @vnodes_vdd[acmag] = 0
alter @vnodes_pd[acmag] = 1
ac lin 1 100meg 100meg
let c_pd = imag(-i(vnodes_pd))/(2*pi*100e6)
echo "c_pd = $&c_pd"
.endc
.end
