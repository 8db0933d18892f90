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

Compile model/fc_params.sv first, then model/fc_table.sv, the five block models and model/fatfet_clamp_model.sv. A step of 20 ps resolves the first nanoseconds of an HBM or VF-TLP edge, and the HBM comparison runs at it. The wake, zap and function comparisons run at 100 ps and the power-gating testbench at 200 ps. At 100 ps Icarus runs about 10 us of simulated time in 10 s.

## Equations

Each block is one module with the equations below. Currents are tables on a grid of 0.1 V (0.05 V for the release and the NOR), interpolated linearly along the terminal voltage and geometrically along the controlling voltage, because currents below threshold rise by about a decade for every 80 mV and linear interpolation overstates them up to twice. Tables of voltages are interpolated linearly along both.

| Block | Module | Model |
|---|---|---|
| fc_rc_detector | fc_rc_detector_model | DET is a first-order lag of VDD with the fitted time constant; its resistor draws (VDD - DET) / R from VDD |
| fc_trigger | fc_trigger_model | drain current of the PMOS into GATE as a table of vsg = VDD - DET and vsd = VDD - GATE |
| fc_gate_driver | fc_gate_driver_model | keeper as a set-clear state armed by DET and cleared by the release, a drained rail or its own timer; TIMER as a first-order lag of KBN; SENSE and HOLD as nodes of the fast-edge hold; PD as the NOR of HOLD and KBN; currents out of GATE from the bleed, the pull-down on PD and the feedback PMOS |
| fc_release | fc_release_model | POR is a first-order lag of VDD, drained by the collapse detector's table; a Schmitt with its two trips as shares of VDD and a switching delay that grows as VDD falls |
| fc_bigfet_array | fc_bigfet_array_model | drain current as a table of drain-source and gate-source voltage, seen through the strap and rail resistance from the pins |

### Gate driver

While the keeper is clear, its inverter's net current at KB = VDD / 2 (table keeper, over GATE and VDD) discharges KB from VDD:

C_kb d(VDD - KB) / dt = I_keeper(GATE, VDD), with VDD - KB held at 0 or above

The set path is armed only while DET is below the arm inverter's trip (table arm_trip, over VDD). Disarmed, a positive I_keeper is taken as zero, so KB can recover but not fall. The keeper sets once VDD - KB exceeds VDD / 2, and KBN then holds the set path closed whatever DET does. It is cleared when the release acts, when VDD falls below the let-go voltage, or by its timer. While it is set, KB follows steps of VDD through its capacitor and recovers towards VSS with a fitted time constant, and the feedback PMOS pulls GATE towards VDD.

TIMER follows KBN through R3 and C4, so it charges towards VDD while the keeper is set and towards VSS while it is clear:

dTIMER = (V_KBN - TIMER) (1 - exp(-dt / tau_timer)), with V_KBN = VDD while set and 0 V while clear

Once TIMER rises above trip(VDD) VDD (table timer_trip, the trip as a share of VDD over VDD), M24 lifts KB and the keeper is cleared t_clear later. While TIMER stands above the trip, M24 holds KB up, so the keeper cannot set again until TIMER has fallen below it. The clear is not immediate because a rail fed through a resistance climbs as GATE eases and lifts the trip with it, so KB stands near its inverter's trip for a while. t_clear is taken on the fast wake's supply of 1 Ohm, and a stiff supply clears sooner. A falling rail pushes KB below VSS through its capacitor, and M24, weak at the low VDD of a drained rail, has to lift it back first. The clear therefore starts again while KB stands more than 10 mV below VSS, and a rail that the clamp drains after an unpowered event lets go at the let-go voltage, as in the transistors.

The fast-edge sense is a lag of VDD with the time constant R_sense C_sense, plus the share of each step of VDD that the sense PMOS's gate couples onto SENSE:

dSENSE = (VDD - SENSE) (1 - exp(-dt / tau_sense)) + k_sense dVDD

HOLD is a charge node filled by the sense PMOS (table sense, over vsg = VDD - SENSE and vsd = VDD - HOLD) and emptied by the long NMOS and by M16 (table hold_drain, over HOLD and VDD). While the set path is armed, M21 empties it as well, and the drain is then taken from table hold_armed, the same sweep with DET at VSS. The long NMOS's channel also couples HOLD to VDD:

C_hold dHOLD = (I_sense - I_drain) dt + C_hold_vdd dVDD

The sense PMOS conducts only once VDD runs ahead of SENSE by its threshold, so a ramp of a microsecond or slower leaves HOLD empty and a 10 ns edge fills it within a few nanoseconds. The junctions of the sense PMOS and of the NMOS drains keep HOLD between VSS and VDD. PD is the NOR's DC output over HOLD and VDD (table nor) while the keeper is clear, and 0 V while it is set. The current drawn out of GATE is

I_driver = GATE / R_bleed + I_pulldown(GATE, PD) while clear, and GATE / R_bleed - I_feedback(GATE, VDD) while set.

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
| letgo, kb_coupling, kb_recovery | benches/model/keeper_letgo.sp | the clamp drains its own 1 nF rail after a 1.6 us, 1 A stress with the release held off; VDD where GATE falls through 0.3 V, and KB's step and recovery |
| det_r, bleed_r, rail_vdd_r, rail_vss_r, rail_c, gate_vdd_c, gate_vss_c | benches/model/passives.sp | operating point and 100 MHz AC of the whole clamp with GATE held at VDD and PD at VSS; rail_c with GATE at VSS, because the conducting array hides the drain junctions and leaves a rail share too small to split from the gate's at ss_cold |
| sense_tau, sense_coupling, hold_c, hold_vdd_c, kb_c | benches/model/passives.sp | operating point and 100 MHz AC of a powered driver, SENSE, HOLD and KB held at their idle levels, and with SENSE and HOLD at 0 V for the sense PMOS conducting |
| trigger | benches/model/trigger_iv.sp | nested DC sweep of DET and GATE with the source at 3 V |
| sense | benches/model/sense_iv.sp | nested DC sweep of SENSE and HOLD with the source at 3 V, less the column with SENSE on the source |
| pulldown, feedback, keeper, arm_trip, hold_drain, hold_armed, nor | benches/model/driver_iv.sp | nested DC sweep (0 to 3.5 V in 0.05 V, VDD 0 to 3.2 V) of GATE with PD or KB forced, of GATE with KB held at VDD / 2, of DET, and of HOLD with KB at VDD and DET at VDD or VSS |
| timer_tau, timer_trip | benches/model/keeper_timer.sp | driver and array on a stiff supply of 0.7 to 1.4 V in 0.1 V, the keeper set through a bench switch on KB; TIMER's time constant from two points of its charge (at the level nearest the corner's supply), and the trip as TIMER over VDD where M24 has lifted KB through a quarter of the supply; below 0.7 V at ss_cold a set keeper cannot hold GATE up on a stiff supply, and the table extrapolates there |
| timer_clear | benches/model/keeper_clear.sp | every block but the release on a 0.2 us ramp to 1.32 V through 1 Ohm, at a step of 1 ns; time from KB's lift through a quarter of the supply to GATE's fall through half of it |
| array | benches/model/array_iv.sp | nested DC sweep of drain (-1 to 3.2 V) and gate (-0.5 to 3.2 V) |

The AC runs of the whole clamp hold PD low, as it is whenever GATE is high, because with PD on VDD the pull-down's gain from VDD through the NOR reads as a capacitance from GATE to VDD (about 1 pF too much at tt, more than the rail's own at ss_cold). The pull-down is swept on a driver powered at 3.5 V with PD on the swept VDD, because the pull-down sees only GATE and PD and a driver at 0 V would add the forward current of GATE into VDD. The arm's trip is DET where ARM falls through half the supply. The keeper's sweep holds TIMER at VSS, where it stands while the keeper sets, because at DC it would follow KBN and turn M24 on.

The timer's clear must be simulated at a step of about 1 ns. At a coarser step the transient solution holds KB near its inverter's trip for microseconds: the time from the 0.2 us ramp to the clamp's let-go in benches/powerup.sp read 2.53 us at tt and 3.27 us at ss_hot at its default step of 10 ns, against 2.04 and 1.90 us at 1 ns and at 0.5 ns (schematic; the 0.5 ns figures from a copy of the deck with only its step changed). The bench model therefore runs benches/powerup.sp with step_ns = 1, and keeper_clear.sp runs at 1 ns. The rows of benches/powerup.sp itself keep its 10 ns step.

The let-go voltage is taken where the clamp itself drains the rail, as after an unpowered event. A supply lowered slowly under a set keeper would let go where the keeper's inverter trips, at a higher VDD, but the keeper is never set on a powered rail, so that case does not arise in use.

model/params/ holds the fitted files of the four corners, copied by `make model-corners` from its runs. They are generated files, each naming its corner and generator in its first line.

## Agreement

The bench model fits the parameters, runs four networks on the model in Icarus and the same networks on the transistors, and prints the errors below. The networks are those of the benches hbm (2 kV, 10 ns rise, unpowered), hbm_powered (the released rail fed through 1 Ohm and 5 nH), powerup with a 0.2 us ramp (fast enough to set the keeper at every corner, at a step of 1 ns), function (unpowered 1 A stress, power-up, powered 1 A stress, sleep, zap on the floating rail, wake) and a 40 ns dip of the released rail.

| Row | Figure | Limit | Reason for the limit |
|---|---|---|---|
| model_agreement | HBM peak | 10% | the specification's |
| model_zap | peak of the powered zap | 10% | the same as the HBM peak, since a chip-level ESD check reads both against the same 2.4 V |
| model_wake_held | time the clamp is held after the fast wake | 20% | the keeper's timer now ends the hold, after 1.9 to 4.0 us over the corners (schematic); 20% of the longest still ends within the 5 us after 90% of VDD that the wake checks allow, so the model answers them as the transistors do |
| model_wake_current | mean clamp current of the fast wake | 20% | as above |
| model_function_gate | GATE at the sequence's checks (1.5 us, 40 us, 53.6 us, 65.9 us) | 0.1 V | the function sequence's own hold check on GATE |
| model_function_current | clamp current in the two stresses | 10% | the same as the HBM peak |
| model_function_letgo | VDD where the keeper lets go of a drained rail | 0.1 V | this sets the charge left on the domain after an event; 0.1 V is half the let-go's spread over the corners (0.21 to 0.40 V, extracted, `make post` on revision 03ff58d) |
| model_function_states | checks where the clamp is on in one and off in the other | 0 | a model that shows a released clamp conducting, or the reverse, gives the wrong wake current |
| model_dip | checks of a 40 ns dip of a released rail where model and transistors disagree | 0 | a model that empties POR on a short dip shows a released rail unreleased, with the keeper armed, for a release time |
| model_testbench | errors of the power-gating testbench | 0 | below |

The table gives `signoff sim signoff/fatfet_clamp.toml model model_testbench --schematic -j 2` on revision add7087, run for tt with ss_hot and for ss_cold with ff_hot. Every block is its schematic in the fit and in the transistor runs, because the drawn gate driver does not yet hold M21 to M24. The files in model/params/ were fitted before the timer, lack its parameters and must be regenerated with `make model-corners` on the extracted core once the drawn driver holds the new devices.

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| HBM peak, model and transistors (V) | 1.304, 1.301 | 1.552, 1.578 | 1.418, 1.397 | 1.305, 1.333 |
| model_agreement (%) | 0.19 | 1.67 | 1.53 | 2.12 |
| powered zap peak, model and transistors (V) | 2.176, 2.167 | 2.057, 2.032 | 2.158, 2.140 | 2.111, 2.113 |
| model_zap (%) | 0.4 | 1.2 | 0.8 | 0.1 |
| fast wake held, model and transistors (us) | 2.02, 2.04 | 1.85, 1.90 | 2.10, 2.13 | 3.82, 4.00 |
| model_wake_held (%) | 1.4 | 2.6 | 1.5 | 4.5 |
| model_wake_current (%) | 4.1 | 3.6 | 4.4 | 1.7 |
| model_function_gate (V) | 0.003 | 0.022 | 0.019 | 0.025 |
| model_function_current (%) | 5.3 | 17.5 | 12.0 | 0.8 |
| model_function_letgo (V) | 0.035 | 0.074 | 0.016 | 0.028 |
| model_function_states | 0 | 0 | 0 | 0 |
| model_dip | 0 | 0 | 0 | 0 |
| model_testbench errors | 0 | 0 | 0 | 0 |
| fitted det_tau, por_tau (us) | 0.50, 5.08 | 0.41, 2.72 | 0.60, 8.08 | 0.62, 5.72 |
| fitted let-go voltage (V) | 0.28 | 0.25 | 0.40 | 0.19 |
| fitted timer_tau, timer_clear (us) | 2.67, 0.14 | 2.21, 0.16 | 3.18, 0.10 | 3.28, 0.10 |
| fitted timer trip at 0.7 V, at the corner's supply and at 1.4 V | 0.44, 0.52, 0.55 | 0.45, 0.52, 0.57 | 0.43, 0.46, 0.51 | 0.52, 0.60, 0.62 |

At ff_hot the held time includes about 1 us in which the clamp conducts again after the let-go: the rail steps from 0.88 V to 1.32 V, the fast-edge hold fills and DET lags, and the model shows the same tail.

model_function_current misses at ss_hot and ss_cold on the schematic, in the powered stress (68.1 mA in the model against 82.5 mA at ss_hot, 52.5 against 59.7 mA at ss_cold). The model of revision 5ba5d56, fitted the same way, gives the same figures, and the transistors give the same currents with the gate driver of revision aa568e4, before M21 to M24, so the miss is not the timer's. In the model the stress edge fills HOLD to 0.94 V against 1.03 V in the transistors at ss_hot, the fast-edge hold collapses about 0.13 us sooner and the clamp stops conducting earlier. A model step of 20 ps fills HOLD to 0.95 V, so the step is not the cause. On the extracted core the same row read 7.6% at ss_hot and 7.8% at ss_cold (revision 98abab3, the latter after a first attempt at 20.9% with the driver before it), so it must be checked again on the extracted driver.

The dip of model_dip pulls the released rail to about 0.1 V for 40 ns through a switch and lets it go, and the row counts the checks where model and transistors disagree: the release state before, 1 us after and 9 us after the dip, GATE within 0.1 V at its peak after the dip and 9 us later, and the clamp on or off at the end.

## Power-gating testbench

tests/tb_power_gating.sv drives the model as a chip-level power-gating simulation would: a 1.2 V domain with 1 nF of decoupling and a 1 kOhm load, woken through a 1 Ohm switch with ramps of 10, 5 and 2 us and put to sleep for 10 us after each, woken once more in 0.2 us, which sets the keeper until its timer clears it, then hit by 2 kV HBM while powered and, after another sleep, while unpowered. After a last sleep it is woken in 10 us with a 2 kV zap 2 us into the ramp, while the set path is still armed.

It counts an error when a wake of 2 us or slower draws more than 20 mA, sets the keeper or leaves the clamp above 100 uA later than 5 us after 90% of VDD, when any wake leaves the clamp on or unreleased at its end, when the keeper sets during a sleep, when a zap peaks above 2.4 V, when the powered zap sets the keeper or leaves the clamp on, when the unpowered zap does not set the keeper or leaves it set, and when the zap in the ramp does not set the keeper, or the keeper is still set when the release acts or 5 us after the zap (the limit of the row hbm_ramp_20_hold). Any unknown or undefined output stops it with a fatal error. The bench model_testbench fits the model at its corner, runs it and prints its figures, among them the fitted det_tau_us, timer_tau_us and timer_clear_us, the time from the zap in the ramp to the let-go (zap_ramp_letgo_us) and VDD there (zap_ramp_letgo_vdd). In the runs of section Agreement the keeper set by that zap let go after 1.13, 0.75, 0.33 and 3.05 us at tt, ss_hot, ss_cold and ff_hot, through its timer except at ss_cold, where the rail stood at the let-go voltage of 0.40 V.

The fault detector_rppd_2meg_model plants the detector resistor typed as 2 MOhm. In a copy of revision 8e44a6e with that patch applied, `signoff sim signoff/fatfet_clamp.toml model_testbench --corner tt` fitted a detector time constant of 5.31 us against 0.50 us, the 2 us wake drew 330 mA and set the keeper, and the testbench counted 3 errors, all on that wake. In a copy of revision add7087 with the patch, the same bench with --schematic fitted 5.31 us, the 2 us wake drew 61 mA without setting the keeper, and the testbench counted 1 error, the peak of that wake.

## Limits of the model

The model holds the figures of one corner and is not a function of temperature or supply between corners. The keeper's clear time is that of the fast wake's supply of 1 Ohm, so a stiffer supply lets go up to that time (0.10 to 0.16 us over the corners) sooner than the model, and a softer one can hold KB near its trip for longer. It has no mismatch, no breakdown, no snapback and no substrate current, so negative stress beyond the drain junction's forward drop and the array's behaviour above its 2.0 V breakdown are outside it. The detector's DET follows VDD as a lag, so the trigger's own gate capacitance loading DET is in the fitted time constant only. The release's RELB is a logic level, not a voltage.
