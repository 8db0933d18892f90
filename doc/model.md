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

Each block is one module with the equations below. Currents are tables on a 0.1 V grid, interpolated linearly along the terminal voltage and geometrically along the controlling voltage, because currents below threshold rise by about a decade for every 80 mV and linear interpolation overstates them up to twice.

| Block | Module | Model |
|---|---|---|
| fc_rc_detector | fc_rc_detector_model | DET is a first-order lag of VDD with the fitted time constant; its resistor draws (VDD - DET) / R from VDD |
| fc_trigger | fc_trigger_model | drain current of the PMOS into GATE as a table of vsg = VDD - DET and vsd = VDD - GATE |
| fc_gate_driver | fc_gate_driver_model | keeper as a set-clear state; currents out of GATE from the bleed resistor, the standing pull-down, the pull-down stack and the feedback PMOS |
| fc_release | fc_release_model | POR is a first-order lag of VDD, held to at most VDD plus the collapse detector's offset; a Schmitt with its two trips as shares of VDD and a switching delay that grows as VDD falls |
| fc_bigfet_array | fc_bigfet_array_model | drain current as a table of drain-source and gate-source voltage, seen through the strap and rail resistance from the pins |

The keeper is set when GATE rises above the trip of its inverter at the present VDD while the release has not acted. It is cleared when the release acts or when VDD falls below the let-go voltage. While it is set, KB follows steps of VDD through its capacitor and recovers towards VSS with a fitted time constant, and the feedback PMOS pulls GATE towards VDD. While it is clear, the standing pull-down conducts, and the stack adds to it until the release acts.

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
| por_tau | benches/blocks/release_tau.sp | VDD stepped in 1 ns; time for POR to reach 63% |
| trip_rise, trip_fall | benches/blocks/release_trips.sp | POR forced up and down in 100 us each way |
| switch_delay, switch_delay_low | benches/model/release_delay.sp | POR stepped to 90% of the supply, at the corner's supply and at 0.5 V; time to RELB at half the supply |
| loss_offset | benches/model/release_collapse.sp | VDD lowered in 2 us under a charged POR; largest POR - VDD |
| letgo, kb_coupling, kb_recovery | benches/model/keeper_letgo.sp | the clamp drains its own 1 nF rail after a 1.6 us, 1 A stress with the release held off; VDD where GATE falls through 0.3 V, and KB's step and recovery |
| det_r, bleed_r, rail_vdd_r, rail_vss_r, rail_c, gate_vdd_c, gate_vss_c | benches/model/passives.sp | operating point and 100 MHz AC of the whole clamp with GATE held at VDD |
| trigger | benches/model/trigger_iv.sp | nested DC sweep of DET and GATE with the source at 3 V |
| pulldown, stack, feedback, keeper_trip | benches/model/driver_iv.sp | nested DC sweep of GATE and VDD with KB forced to VDD or VSS, and with KB free for the inverter's trip |
| array | benches/model/array_iv.sp | nested DC sweep of drain (-1 to 3.2 V) and gate (-0.5 to 3.2 V) |

The let-go voltage is taken where the clamp itself drains the rail, as after an unpowered event. A supply lowered slowly under a set keeper would let go where the keeper's inverter trips, at a higher VDD, but the keeper is never set on a powered rail, so that case does not arise in use.

model/params/ holds the fitted files of the four corners, copied by `make model-corners` from its runs. They are generated files, each naming its corner and generator in its first line.

## Agreement

The bench model fits the parameters, runs four networks on the model in Icarus and the same networks on the extracted transistors, and prints the errors below. The networks are those of the benches hbm (2 kV, 10 ns rise, unpowered), hbm_powered (the released rail fed through 1 Ohm and 5 nH), powerup with a 0.2 us ramp (fast enough to set the keeper at every corner) and function (unpowered 1 A stress, power-up, powered 1 A stress, sleep, zap on the floating rail, wake).

| Row | Figure | Limit | Reason for the limit |
|---|---|---|---|
| model_agreement | HBM peak | 10% | the specification's |
| model_zap | peak of the powered zap | 10% | the same as the HBM peak, since a chip-level ESD check reads both against the same 2.4 V |
| model_wake_held | time the clamp is held after the fast wake | 20% | the held time follows the release time constant, which spreads from 2.7 to 8.1 us over the corners (Block figures, schematic); 20% keeps one corner's model well apart from the next |
| model_wake_current | mean clamp current of the fast wake | 20% | as above |
| model_function_gate | GATE at the sequence's checks (1.5 us, 40 us, 53.6 us, 65.9 us) | 0.1 V | the function sequence's own hold check on GATE |
| model_function_current | clamp current in the two stresses | 10% | the same as the HBM peak |
| model_function_letgo | VDD where the keeper lets go of a drained rail | 0.1 V | this sets the charge left on the domain after an event; 0.1 V is half the let-go's spread over the corners (0.21 to 0.40 V, extracted, `make post` on revision 03ff58d) |
| model_function_states | checks where the clamp is on in one and off in the other | 0 | a model that shows a released clamp conducting, or the reverse, gives the wrong wake current |
| model_testbench | errors of the power-gating testbench | 0 | below |

The table gives the run of `make model-corners` on revision 5ba451f (model against the extracted core, with the detector and release as schematics, since they are not drawn).

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| HBM peak, model and transistors (V) | 1.308, 1.305 | 1.521, 1.534 | 1.387, 1.373 | 1.274, 1.286 |
| model_agreement (%) | 0.23 | 0.88 | 1.06 | 0.93 |
| powered zap peak, model and transistors (V) | 2.141, 2.042 | 2.034, 1.941 | 2.173, 2.062 | 2.071, 2.023 |
| model_zap (%) | 4.9 | 4.8 | 5.4 | 2.4 |
| held after the 0.2 us wake, model and transistors (us) | 6.29, 6.26 | 3.36, 3.55 | 9.66, 10.20 | 8.04, 7.22 |
| model_wake_held (%) | 0.4 | 5.3 | 5.3 | 11.2 |
| mean current of that wake, model and transistors (mA) | 224, 232 | 90, 98 | 339, 360 | 318, 295 |
| model_wake_current (%) | 3.4 | 8.6 | 5.8 | 7.7 |
| model_function_gate (V) | 0.003 | 0.012 | 0.011 | 0.011 |
| model_function_current (%) | 7.1 | 7.2 | 20.9 | 2.7 |
| model_function_letgo (V) | 0.020 | 0.027 | 0.026 | 0.010 |
| model_function_states | 0 | 0 | 0 | 0 |
| model_testbench errors | 0 | 0 | 0 | 0 |
| fitted det_tau, por_tau (us) | 0.50, 5.08 | 0.41, 2.72 | 0.60, 8.08 | 0.62, 5.72 |
| fitted let-go voltage (V) | 0.30 | 0.28 | 0.40 | 0.20 |

model_function_current misses at ss_cold. Its figure is the mean clamp current from 0.5 to 1.5 us into the powered stress, and that window holds the tail of the clamp letting go as DET catches up with the rail, about 40 mA falling to 0.1 mA within 100 ns. At -40 C the model's GATE runs 9 mV under the transistors' on that edge (0.597 against 0.606 V at 0.5 us, from that corner's function deck and model bench rerun with the nodes written out), and the mean follows it exponentially. The row is open in the pending list with this figure. Every other row holds at every corner.

## Power-gating testbench

tests/tb_power_gating.sv drives the model as a chip-level power-gating simulation would: a 1.2 V domain with 1 nF of decoupling and a 1 kOhm load, woken through a 1 Ohm switch with ramps of 10, 5 and 2 us and put to sleep for 10 us after each, woken once more in 0.2 us, then hit by 2 kV HBM while powered and, after another sleep, while unpowered. It counts an error when a wake of 2 us or slower draws more than 20 mA, sets the keeper or leaves the clamp above 100 uA later than 5 us after 90% of VDD, when any wake leaves the clamp on or unreleased at its end, when the keeper sets during a sleep, when a zap peaks above 2.4 V, when the powered zap sets the keeper or leaves the clamp on, and when the unpowered zap does not set the keeper or leaves it set. Any unknown or undefined output stops it with a fatal error. The bench model_testbench fits the model at its corner, runs it and prints its figures, among them the fitted det_tau_us.

The fault detector_rppd_2meg_model plants the detector resistor typed as 2 MOhm. In a copy of revision 8e44a6e with that patch applied, `signoff sim signoff/fatfet_clamp.toml model_testbench --corner tt` fitted a detector time constant of 5.31 us against 0.50 us, the 2 us wake drew 330 mA and set the keeper, and the testbench counted 3 errors, all on that wake.

## Limits of the model

The model holds the figures of one corner and is not a function of temperature or supply between corners. It has no mismatch, no breakdown, no snapback and no substrate current, so negative stress beyond the drain junction's forward drop and the array's behaviour above its 2.0 V breakdown are outside it. The detector's DET follows VDD as a lag, so the trigger's own gate capacitance loading DET is in the fitted time constant only. The release's RELB is a logic level, not a voltage.
