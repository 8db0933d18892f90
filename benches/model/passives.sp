passives: detector and bleed resistance, rail resistance and node capacitances of the whole clamp
.option reltol=1e-4
.include spice/fatfet_clamp.spice

* detector resistor with DET held at 0 V
vdet_vdd det_vdd 0 {vdd}
xdet det_vdd det_node 0 fc_rc_detector
vdet_hold det_node 0 0

* bleed with VDD, KB and RELB at 0, so only the rppd conducts
vbleed_gate bleed_gate 0 0.2
xbleed 0 bleed_gate 0 0 fc_gate_driver
vbleed_kb xbleed.kb 0 0

* whole clamp for its capacitances, GATE held by a source
vrail rail 0 dc {vdd} ac 0
xdut rail 0 fatfet_clamp
vhold xdut.gate 0 dc 0 ac 0

.control
op
let r_det = v(det_vdd)/(-i(vdet_vdd))
let r_bleed = 0.2/(-i(vbleed_gate))
let r_vdd = @r.xdut.rvdd[resistance]
let r_vss = @r.xdut.rvss[resistance]
print r_det r_bleed r_vdd r_vss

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
.endc
.end
