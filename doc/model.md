# fatfet-clamp model

fatfet_clamp_model is a real-number SystemVerilog model of the clamp for chip-level simulations of wake, sleep and ESD events. It advances at a fixed time step, takes every figure from block runs of the extracted core at one corner, and is held to the transistors by the rows of section Agreement. It runs in Icarus Verilog 13 (`iverilog -g2012`) and needs no synthesis.

## Interface

The model owns the VDD node of the macro. The testbench describes what drives that node as a Thevenin source and an injected current, together with the domain's own decoupling. VDD is given relative to VSS.

| Port | Direction | Unit | Meaning |
|---|---|---|---|
| v_supply | input real | V | open-circuit voltage of everything that drives the rail (power switch, domain load) |
| r_supply | input real | Ohm | resistance behind v_supply; a sleeping rail with no load is 1e12 |
| i_inject | input real | A | current forced into VDD, for example an ESD tester's inductor current |
| c_decouple | input real | F | domain decoupling between VDD and VSS, outside the macro |
| vdd | output real | V | VDD-VSS at the macro's pins |
| i_vdd | output real | A | current into the macro's VDD pin |
| gate | output real | V | BigFET gate |
| released | output bit | | the release stage has acted (RELB low) |
| keeper_set | output bit | | the keeper holds GATE up (KB low) |

| Parameter | Default | Meaning |
|---|---|---|
| PARAMS | model/params/tt.txt | fitted parameter file of one corner |
| STEP_PS | 20 | time step in ps |

Inputs are sampled once a step. A testbench that integrates its own network (an inductor, a tester capacitor) should update it half a step away from the model's steps, as the benches in benches/model/ do. The model starts unpowered with every node at 0 V and waits for its tables before its first step.

```systemverilog
fatfet_clamp_model #(.PARAMS("model/params/ss_hot.txt"), .STEP_PS(100)) clamp (
  .v_supply(switch_voltage), .r_supply(switch_resistance), .i_inject(tester_current),
  .c_decouple(1e-9), .vdd(vdd_core), .i_vdd(clamp_current), .gate(), .released(), .keeper_set());
```

Compile model/fc_params.sv first, then model/fc_table.sv, the five block models and model/fatfet_clamp_model.sv. A step of 20 ps resolves the first nanoseconds of an HBM or VF-TLP edge, and the HBM comparison runs at it. The wake, zap and function comparisons run at 100 ps and the power-gating testbench at 200 ps. At 100 ps Icarus runs about 10 us of simulated time in 25 s, and twice as long while the keeper is set.

## Equations

Each block is one module with the equations below. Currents are tables on a grid of 0.1 V (0.05 V for the release, the NOR, the feedback PMOS and the two inverters, 0.02 V along KB for the keeper's hold), interpolated linearly along the terminal voltage and geometrically along the controlling voltage, because currents below threshold rise by about a decade for every 80 mV and linear interpolation overstates them up to twice. Tables of voltages are interpolated linearly along both.

| Block | Module | Model |
|---|---|---|
| fc_rc_detector | fc_rc_detector_model | DET is a first-order lag of VDD with the fitted time constant; its resistor draws (VDD - DET) / R from VDD |
| fc_trigger | fc_trigger_model | drain current of the PMOS into GATE as a table of vsg = VDD - DET and vsd = VDD - GATE |
| fc_gate_driver | fc_gate_driver_model | keeper as a set-clear state armed by DET and cleared by the release, a drained rail or its timer; KB, KBN, TIMER and TIMERB as nodes while it is set; SENSE and HOLD as nodes of the fast-edge hold; PD as the NOR of HOLD and KBN; currents out of GATE from the bleed, the pull-down on PD and the feedback PMOS |
| fc_release | fc_release_model | POR is a first-order lag of VDD, drained by the collapse detector's table; a Schmitt with its two trips as shares of VDD and a switching delay that grows as VDD falls |
| fc_bigfet_array | fc_bigfet_array_model | drain current as a table of drain-source and gate-source voltage, seen through the strap and rail resistance from the pins |

### Gate driver

While the keeper is clear, its inverter's net current at KB = VDD / 2 (table keeper, over GATE and VDD), less the current of the timer's clear PMOS M24 at that KB, discharges KB from VDD:

C_kb d(VDD - KB) / dt = I_keeper(GATE, VDD) - I_M24(VDD / 2, VDD - TIMERB), with VDD - KB held at 0 or above

The set path is armed only while DET is below the arm inverter's trip (table arm_trip, over VDD). Disarmed, a positive net current is taken as zero, so KB can recover but not fall. The keeper sets once VDD - KB exceeds VDD / 2. While TIMERB is low, M24 outweighs the set path, so a keeper that its timer has cleared cannot set again until TIMER has fallen.

While the keeper is set, KB, KBN, TIMER and TIMERB are charge nodes driven by the currents of their own devices. KB starts at VSS, follows steps of VDD through its capacitor, is lifted by M24 and held down by the keeper's NMOS (M9 with M3), whose current falls steeply as GATE drops below VDD:

C_kb dKB = (I_M24(VDD - KB, VDD - TIMERB) - I_hold(KB, VDD, GATE)) dt + k_kb C_kb dVDD

I_hold is taken from table kb_hold (GATE on VDD) and table kb_hold_low (GATE 0.1 V below VDD), interpolated geometrically in (VDD - GATE) / 0.1 V between 0 and 2. KBN is the output of the keeper's inverter M10 and M11, loaded by R3 into TIMER, and TIMERB that of the timer inverter M22 and M23:

C_kbn dKBN = (I_M10(VDD - KBN, VDD - KB) - I_M11(KBN, KB) - (KBN - TIMER) / R3) dt

C4 dTIMER = (KBN - TIMER) / R3 dt, with C4 = tau_timer / R3 and KBN = 0 V while the keeper is clear

C_timerb dTIMERB = (I_M22(VDD - TIMERB, VDD - TIMER) - I_M23(TIMERB, TIMER)) dt + C_timerb_vdd dVDD

The PMOS tables are over vsd and vsg and the NMOS tables over drain and gate voltage. KB, KBN and TIMERB are stepped implicitly about their present voltage, because their nodes are stiff at a high supply. The keeper is cleared when the release acts, when VDD falls below the let-go voltage, or when KBN falls through the NOR's trip (table nor_trip, over VDD). After the timer's clear, PD rises from VSS with the NOR's pull-up current (table pd_rise, over PD and VDD) into C_pd.

This level of detail is needed at the low supply that a zap inside the power-up ramp leaves, 0.4 to 0.7 V. There M10, M22, M23 and M24 work in weak inversion, TIMERB falls over a few hundred nanoseconds, R3 pulls KBN down to 0.7 VDD at ss_cold, and KB stays up to 80 mV below VSS for microseconds after the rail has fallen, all of which delay the clear (extracted, a copy of benches/zap_in_ramp.sp at zap_us = 2 on revision 1bdeff5 that saves the driver's nodes). While the rail follows the ramp, the trip of the timer inverter rises almost as fast as TIMER, so a few millivolts on TIMER move the clear by a few hundred nanoseconds.

The fast-edge sense is a lag of VDD with the time constant R_sense C_sense, plus the share of each step of VDD that the sense PMOS's gate couples onto SENSE:

dSENSE = (VDD - SENSE) (1 - exp(-dt / tau_sense)) + k_sense dVDD

HOLD is a charge node filled by the sense PMOS (table sense, over vsg = VDD - SENSE and vsd = VDD - HOLD) and emptied by the long NMOS and by M16 (table hold_drain, over HOLD and VDD). While the set path is armed, M21 empties it as well, and the drain is then taken from table hold_armed, the same sweep with DET at VSS. The long NMOS's channel also couples HOLD to VDD:

C_hold dHOLD = (I_sense - I_drain) dt + C_hold_vdd dVDD

The sense PMOS conducts only once VDD runs ahead of SENSE by its threshold, so a ramp of a microsecond or slower leaves HOLD empty and a 10 ns edge fills it within a few nanoseconds. The junctions of the sense PMOS and of the NMOS drains keep HOLD between VSS and VDD. PD is 0 V while the keeper is set, and otherwise the NOR's DC output over HOLD and VDD (table nor), apart from its rise after the timer's clear. The current drawn out of GATE is

I_driver = GATE / R_bleed + I_pulldown(GATE, PD) while clear, and GATE / R_bleed - I_feedback(VDD - GATE, VDD - KB) while set.

### Release

POR is held by the release resistor and capacitor, and the collapse detector drains it once POR stands above VDD by about a threshold. The drain comes from a table over VDD and POR (collapse), so a short dip of the rail takes only the charge that M12 can remove in that time:

dPOR = (VDD - POR) (1 - exp(-dt / tau_por)) - I_collapse(VDD, POR) dt / C_por, with C_por = tau_por / R_por

### GATE and VDD

GATE is a charge node. Its charge changes by the device currents and by the coupling to VDD through the trigger's capacitor and the array's overlap:

(C_gate_vdd + C_gate_vss) dGATE = (I_trigger - I_driver) dt + C_gate_vdd dVDD

VDD is solved each step by Newton's method, with bisection as a fallback, from the current balance at the pins:

(c_decouple + C_rail + C_series) dVDD / dt + (VDD - v_supply) / r_supply + I_array(GATE, VDD) + I_other = i_inject

C_series is the series value of the two GATE capacitances, I_other holds the trigger, feedback and detector currents drawn from VDD, and GATE inside I_array moves with VDD within the step. The array's on-conductance of about 1 S on a few picofarads is far too stiff for an explicit step, and with GATE held over the step the coupling turns into an oscillation from one step to the next.

## Fitting

`python3 scripts/model.py fit` (inside the benches model and model_testbench) runs these block decks at the corner that signoff gives, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the trigger, driver and array are their extractions and the detector and release their schematics.

| Parameter | Deck | Run |
|---|---|---|
| det_tau | benches/detector.sp | VDD stepped in 1 ns, DET loaded by the trigger; time to 63% |
| por_tau | benches/model/release_tau.sp | VDD stepped in 1 ns; time for POR to reach 63% |
| trip_rise, trip_fall | benches/model/release_trips.sp | POR forced up and down in 100 us each way |
| switch_delay, switch_delay_low | benches/model/release_delay.sp | POR stepped to 90% of the supply, at the corner's supply and at 0.5 V; time to RELB at half the supply |
| por_r, collapse | benches/model/release_collapse.sp | nested DC sweep of VDD and POR (0 to 1.6 V); the resistor from POR at 0 V, and the rest of the current out of POR where POR is above VDD |
| letgo, kb_coupling | benches/model/keeper_letgo.sp | the clamp drains its own 1 nF rail after a 1.6 us, 1 A stress with the release held off; VDD where GATE falls through 0.3 V, and KB's step against VDD's |
| det_r, bleed_r, rail_vdd_r, rail_vss_r, rail_c, gate_vdd_c, gate_vss_c | benches/model/passives.sp | operating point and 100 MHz AC of the whole clamp with GATE held at VDD and PD at VSS; rail_c with GATE at VSS, because the conducting array hides the drain junctions and leaves a rail share too small to split from the gate's at ss_cold |
| sense_tau, sense_coupling, hold_c, hold_vdd_c, kb_c, kbn_c, timerb_c, timerb_vdd_c, pd_c, timer_r | benches/model/passives.sp | operating point and 100 MHz AC of a powered driver, SENSE, HOLD and KB held at their idle levels, with SENSE and HOLD at 0 V for the sense PMOS conducting; KBN, TIMERB and PD on a second driver, so that HOLD's are taken with PD free; TIMER held at 0.2 V with KBN on VSS for R3 |
| trigger | benches/model/trigger_iv.sp | nested DC sweep of DET and GATE with the source at 3 V |
| sense | benches/model/sense_iv.sp | nested DC sweep of SENSE and HOLD with the source at 3 V, less the column with SENSE on the source |
| pulldown, feedback, keeper, arm_trip, hold_drain, hold_armed, nor, nor_trip, pd_rise | benches/model/driver_iv.sp | nested DC sweep (-0.5 to 3.5 V in 0.05 V, VDD 0 to 3.2 V) of GATE with PD or KB forced, of GATE with KB held at VDD / 2, of DET, of HOLD with KB at VDD and DET at VDD or VSS, of KBN with HOLD at VSS, and of PD with KB at VDD and HOLD at VSS |
| kb_hold, kb_hold_low | benches/model/hold_iv.sp | nested DC sweep of KB (-0.3 to 1.5 V in 0.02 V) and VDD, DET and RELB on VDD, GATE on VDD or 0.1 V below it, TIMER at 0.45 VDD and TIMERB on VDD |
| clear | benches/model/clear_iv.sp | nested DC sweep of TIMERB and KB with the source of M24 at 3 V and KBN at VSS, less the column with TIMERB on the source |
| keeper_nmos, keeper_pmos, timer_nmos, timer_pmos | benches/model/inverter_iv.sp | nested DC sweep (0 to 3.5 V in 0.05 V) of the input and output of each inverter; the NMOS with VDD on the output and the PMOS, its source at 3 V, with the VSS pin on the output, so the other device carries nothing |
| timer_tau | benches/model/keeper_timer.sp | driver and array on a stiff supply at the corner's VDD, the keeper set through a bench switch on KB; TIMER's time constant from two points of its charge towards KBN |
| array | benches/model/array_iv.sp | nested DC sweep of drain (-1 to 3.2 V) and gate (-0.5 to 3.2 V) |

The AC runs of the whole clamp hold PD low, as it is whenever GATE is high, because with PD on VDD the pull-down's gain from VDD through the NOR reads as a capacitance from GATE to VDD (about 1 pF too much at tt, more than the rail's own at ss_cold). The pull-down is swept on a driver powered at 3.5 V with PD on the swept VDD, because the pull-down sees only GATE and PD and a driver at 0 V would add the forward current of GATE into VDD. The feedback PMOS is tabulated over its vsd on the full 0.05 V sweep, because it carries the bleed's few microamperes within tens of millivolts of VDD. The arm's trip is DET where ARM falls through half the supply, and the NOR's trip is KBN where PD does. The keeper's sweep holds TIMER at VSS, where it stands while the keeper sets, because at DC it would follow KBN and turn M24 on. KB steps by 20 mV in hold_iv because below VSS the keeper's NMOS returns KB in weak inversion, and a coarser grid overstates that current many times.

The fast wake of the comparison must be simulated at a step of about 1 ns. At a coarser step the transient solution holds KB near its inverter's trip for microseconds: the time from the 0.2 us ramp to the clamp's let-go in benches/powerup.sp read 2.53 us at tt and 3.27 us at ss_hot at its default step of 10 ns, against 2.04 and 1.90 us at 1 ns and at 0.5 ns (schematic; the 0.5 ns figures from a copy of the deck with only its step changed). The bench model therefore runs benches/powerup.sp with step_ns = 1. The rows of benches/powerup.sp itself keep its 10 ns step.

The let-go voltage is taken where the clamp itself drains the rail, as after an unpowered event. A supply lowered slowly under a set keeper would let go where the keeper's inverter trips, at a higher VDD, but the keeper is never set on a powered rail, so that case does not arise in use.

model/params/ holds the fitted files of the four corners, copied from the runs of section Agreement. They are generated files, each naming its corner and generator in its first line.

## Agreement

The bench model fits the parameters, runs six networks on the model in Icarus and the same networks on the transistors, and prints the errors below. The networks are those of the benches hbm (2 kV, 10 ns rise, unpowered), hbm_powered (the released rail fed through 1 Ohm and 5 nH), powerup with a 0.2 us ramp (fast enough to set the keeper at every corner, at a step of 1 ns), function (unpowered 1 A stress, power-up, powered 1 A stress, sleep, zap on the floating rail, wake), a 40 ns dip of the released rail, and zap_in_ramp with zap_us = 2 (benches/model/zap_in_ramp_network.sv). The transistor runs need no fit, so they start beside it, and the bench runs three simulations at a time.

| Row | Figure | Limit | Reason for the limit |
|---|---|---|---|
| model_agreement | HBM peak | 10% | the specification's |
| model_zap | peak of the powered zap | 10% | the same as the HBM peak, since a chip-level ESD check reads both against the same 2.4 V |
| model_wake_held | time the clamp is held after the fast wake | 20% | the keeper's timer ends the hold, after 1.9 to 4.1 us over the corners (extracted); 20% of the longest still ends within the 5 us after 90% of VDD that the wake checks allow, so the model answers them as the transistors do |
| model_wake_current | mean clamp current of the fast wake | 20% | as above |
| model_function_gate | GATE at the sequence's checks (1.5 us, 40 us, 53.6 us, 65.9 us) | 0.1 V | the function sequence's own hold check on GATE |
| model_function_current | clamp current in the two stresses | 10% | the same as the HBM peak |
| model_function_letgo | VDD where the keeper lets go of a drained rail | 0.1 V | this sets the charge left on the domain after an event; 0.1 V is half the let-go's spread over the corners (0.21 to 0.40 V, extracted, `make post` on revision 03ff58d) |
| model_function_states | checks where the clamp is on in one and off in the other | 0 | a model that shows a released clamp conducting, or the reverse, gives the wrong wake current |
| model_dip | checks of a 40 ns dip of a released rail where model and transistors disagree | 0 | a model that empties POR on a short dip shows a released rail unreleased, with the keeper armed, for a release time |
| model_latch | time the clamp is held after a zap 2 us into the power-up ramp | 10% | the hold lasts 0.9 to 3.4 us over the corners (extracted) and must end before the release and within the 6 us after the zap that the row zap_in_ramp_early reads; 10% of the longest is 0.34 us, so the model answers both as the transistors do |
| model_testbench | errors of the power-gating testbench | 0 | below |

The latch comparison takes held_us as benches/zap_in_ramp.sp defines it: the time from the zap until the clamp current last falls through 100 uA, or the whole 7 us after the zap if it is still above 100 uA at the end. The model's network carries the header that only sources (i = 0.01 ln(1 + exp(u / 0.01)) A at a drop u) and the 5 nH package inductor as an injected current, stepped implicitly because the header's slope runs to hundreds of ohms at a few hundred microamperes. The tester switch closes 5 ns after zap_us, halfway up the deck's 10 ns control ramp. With the trip and fixed clear time of revision 1bdeff5, fitted by that revision on the same extracted core and run in this network, the model held the clamp for 0.98, 0.87, 2.05 and 2.56 us at tt, ss_hot, ss_cold and ff_hot, 27%, 8%, 40% and 18% short of the transistors, which is what the device-level timer of section Gate driver corrects.

The table gives `signoff sim signoff/fatfet_clamp.toml model model_testbench --corner tt,ss_hot,ss_cold,ff_hot -j 1 --out build/sim/model` on revision 4338d21, the run of `make model-corners` with JOBS=1, on the gate driver before its kick and its folded layout. The array, the trigger and the gate driver are simulated on their extraction (extracted core), and fc_rc_detector and fc_release from their schematics, in the fit and in the transistor runs. The run on the present driver follows the table.

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| HBM peak, model and transistors (V) | 1.304, 1.301 | 1.552, 1.578 | 1.418, 1.397 | 1.305, 1.333 |
| model_agreement (%) | 0.19 | 1.68 | 1.53 | 2.12 |
| powered zap peak, model and transistors (V) | 2.184, 2.165 | 2.059, 2.030 | 2.166, 2.131 | 2.114, 2.118 |
| model_zap (%) | 0.9 | 1.5 | 1.6 | 0.2 |
| fast wake held, model and transistors (us) | 1.97, 2.03 | 1.81, 1.86 | 2.09, 2.13 | 3.42, 4.06 |
| model_wake_held (%) | 3.0 | 2.9 | 2.2 | 15.6 |
| model_wake_current (%) | 5.3 | 5.7 | 5.9 | 10.8 |
| model_function_gate (V) | 0.003 | 0.022 | 0.019 | 0.023 |
| model_function_current (%) | 7.6 | 9.2 | 9.7 | 0.8 |
| model_function_letgo (V) | 0.004 | 0.006 | 0.002 | 0.006 |
| model_function_states | 0 | 0 | 0 | 0 |
| dip GATE peak, model and transistors (V) | 0.063, 0.047 | 0.121, 0.218 | 0.000, 0.000 | 0.275, 0.272 |
| model_dip | 0 | 0 | 0 | 0 |
| latch held, model and transistors (us) | 1.32, 1.35 | 0.92, 0.94 | 3.31, 3.44 | 2.99, 3.14 |
| model_latch (%) | 2.7 | 1.5 | 3.9 | 4.7 |
| model_testbench errors | 0 | 0 | 0 | 0 |

On the present driver, with the kick (C5, M25, R23) and C4 at 88 x 25.4 um, `make model-corners JOBS=6` on revision 48a7a15 (extracted core) refitted model/params/, whose files are those of this run, and read the rows below. The model does not carry the kick yet. The transistors now turn the pull-down off within the first volt of the powered stress and conduct more there than the model, so model_function_current misses, and the rail's return from the dip is a fast edge that the kick sees, so one check of model_dip disagrees at ss_hot. Both stand in the pending list.

| Row | tt | ss_hot | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| model_agreement (%) | 0.19 | 1.68 | 1.53 | 2.12 | 10 |
| model_zap (%) | 6.4 | 7.2 | 8.0 | 3.5 | 10 |
| model_wake_held (%) | 2.6 | 3.0 | 2.0 | 15.2 | 20 |
| model_wake_current (%) | 4.7 | 5.1 | 5.3 | 8.0 | 20 |
| model_function_gate (V) | 0.003 | 0.022 | 0.019 | 0.023 | 0.1 |
| model_function_current (%) | 31.7 | 26.4 | 31.8 | 0.8 | 10 |
| model_function_letgo (V) | 0.004 | 0.007 | 0.002 | 0.004 | 0.1 |
| model_function_states | 0 | 0 | 0 | 0 | 0 |
| model_dip | 0 | 1 | 0 | 0 | 0 |
| model_latch (%) | 7.0 | 2.9 | 2.9 | 8.6 | 10 |
| model_testbench errors | 0 | 0 | 0 | 0 | 0 |
| fitted det_tau, por_tau (us) | 0.50, 5.08 | 0.41, 2.72 | 0.60, 8.08 | 0.62, 5.72 |
| fitted let-go voltage (V) | 0.30 | 0.28 | 0.40 | 0.21 |
| fitted timer_tau (us) | 2.68 | 2.23 | 3.20 | 3.30 |
| testbench: zap in the ramp to let-go (us), VDD there (V) | 0.47, 0.35 | 0.48, 0.32 | 0.32, 0.41 | 3.44, 0.63 |

Every row holds at every corner. model_function_current has the least margin, 9.2% at ss_hot and 9.7% at ss_cold, and is set by the powered stress, in which the model draws 81.9 mA against 90.2 mA at ss_hot and 60.6 against 67.1 mA at ss_cold. On the schematics of revision add7087 the same row read 17.5% and 12.0% there, because the model's stress edge fills HOLD less than the transistors' and the fast-edge hold collapses sooner. The dip's GATE peak at ss_hot is 3 mV inside the 0.1 V that model_dip allows. At ff_hot the fast wake reads 15.6% on the held time and 10.8% on the mean current. Its held time includes a tail in which the clamp conducts again after the let-go, as the rail steps from 0.88 V to 1.32 V, the fast-edge hold fills and DET lags (schematic, revision add7087), and here the model lets go 0.63 us sooner than the transistors.

## Power-gating testbench

tests/tb_power_gating.sv drives the model as a chip-level power-gating simulation would: a 1.2 V domain with 1 nF of decoupling and a 1 kOhm load, woken through a 1 Ohm switch with ramps of 10, 5 and 2 us and put to sleep for 10 us after each, woken once more in 0.2 us, which sets the keeper until its timer clears it, then hit by 2 kV HBM while powered and, after another sleep, while unpowered. After a last sleep it is woken in 10 us with a 2 kV zap 2 us into the ramp, while the set path is still armed.

It counts an error when a wake of 2 us or slower draws more than 20 mA, sets the keeper or leaves the clamp above 100 uA later than 5 us after 90% of VDD, when any wake leaves the clamp on or unreleased at its end, when the keeper sets during a sleep, when a zap peaks above 2.4 V, when the powered zap sets the keeper or leaves the clamp on, when the unpowered zap does not set the keeper or leaves it set, and when the zap in the ramp does not set the keeper, or the keeper is still set when the release acts or 5 us after the zap (the limit of the row hbm_ramp_20_hold). Any unknown or undefined output stops it with a fatal error. The bench model_testbench fits the model at its corner, runs it and prints its figures, among them the fitted det_tau_us and timer_tau_us, the time from the zap in the ramp to the let-go (zap_ramp_letgo_us) and VDD there (zap_ramp_letgo_vdd). In the runs of section Agreement the keeper set by that zap let go after 0.47, 0.48, 0.32 and 3.44 us at tt, ss_hot, ss_cold and ff_hot, with the rail at 0.35, 0.32, 0.41 and 0.63 V. At ss_cold the rail stood at the let-go voltage of 0.40 V, and elsewhere the timer cleared the keeper. The domain's switch, unlike the header of zap_in_ramp, also sinks, so it pulls the rail back to the ramp once the zap's current has passed, and at tt and ss_hot the keeper lets go sooner there than in the latch comparison.

The fault detector_rppd_2meg_model plants the detector resistor typed as 2 MOhm. In a copy of revision 8e44a6e with that patch applied, `signoff sim signoff/fatfet_clamp.toml model_testbench --corner tt` fitted a detector time constant of 5.31 us against 0.50 us, the 2 us wake drew 330 mA and set the keeper, and the testbench counted 3 errors, all on that wake. In a copy of revision add7087 with the patch, the same bench with --schematic fitted 5.31 us, the 2 us wake drew 61 mA without setting the keeper, and the testbench counted 1 error, the peak of that wake.

## Limits of the model

The model holds the figures of one corner and is not a function of temperature or supply between corners. The keeper's hold current is tabulated with TIMER at 0.45 VDD, near the timer's trip, and with GATE on VDD and 0.1 V below it, so R3's load on KBN and GATE's effect on M3 are exact only there. PD lags the NOR only as it rises after the timer's clear. Elsewhere it takes the NOR's DC output at once, so the charge that PD keeps through a dip of the rail is not modelled. It has no mismatch, no breakdown, no snapback and no substrate current, so negative stress beyond the drain junction's forward drop and the array's behaviour above its 2.0 V breakdown are outside it. The detector's DET follows VDD as a lag, so the trigger's own gate capacitance loading DET is in the fitted time constant only. The release's RELB is a logic level, not a voltage.
