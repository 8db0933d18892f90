# fatfet-clamp design

The clamp is an sg13_lv NMOS array between VDD and VSS whose gate (GATE) is driven high by a PMOS trigger whenever its detector node (DET) lags VDD. DET sits on a 2.5 pF capacitor behind 200 kOhm, so an unpowered macro, or a powered one hit by a fast edge, turns the array on from the first volts of the event. This is the initial-on concept of the PMOS-triggered clamp (Implementation of Initial-On ESD Protection Concept With PMOS-Triggered SCR Devices in Deep-Submicron CMOS Technology, Sections II and IV), with an NMOS array in place of the SCR, which the kit does not have.

## Operation

Unpowered, every node is at VSS. An ESD edge lifts VDD while DET stays low, and the trigger pulls GATE up with VDD. The keeper inverter sees GATE high and pulls KB low through its set path, which is armed while DET is below an NMOS threshold (ARM, the output of a weak inverter on DET). KB low turns the feedback PMOS on, and a small inverter (KBN) then holds the set path closed on its own, so the feedback PMOS holds GATE at VDD after DET has recovered and the arm has fallen. The clamp stays on for the rest of the event. The release output RELB follows VDD during the event because its input (POR) sits on the release capacitor, so the clear PMOS stays off.

The keeper lets go by itself once the clamp has drained the rail to the point where the feedback PMOS can no longer hold GATE against the bleed. The function bench drains 1 nF of decoupling through the clamp after its unpowered stress and reads VDD where GATE falls through 0.3 V (vdd_letgo, Results). A power-up that follows an event therefore starts with the latch cleared.

A set keeper is also bounded in time. While KBN is high, TIMER charges through 0.9 MOhm of rppd onto 3.3 pF, and once it passes the trip of the inverter M22 and M23 (about half the supply), M24 pulls KB high as the clear PMOS does. The keeper then lets go about 2 to 4.5 us after it has set (extracted, Results), which is longer than the 1.6 us unpowered stress that the function sequence holds and shorter than the release. Two cases need this bound. A zap early in a power-up ramp, while the set path is still armed, would otherwise hold the supply until the release, and at ss_cold a rail that the clamp has drained to 0.4 V no longer reaches the let-go voltage, because the array stops conducting there. The timer resistor is rppd because its spread over the corners is small (rhigh spread the first timer from 2.2 to 6.2 us, Design failures, Keeper timer on rhigh spread too far).

At a power-up DET lags VDD by tau times dV/dt, and the trigger conducts in weak inversion. The bleed and the pull-down NMOS sink that current. The pull-down's gate PD is the output of a NOR of HOLD and KBN, so it follows VDD while the latch is clear. The keeper is skewed, with a strong PMOS and a weak NMOS, so it sets only with GATE close to VDD, and KB rises with VDD through 50 fF to VDD. Once DET has passed an NMOS threshold the set path is disarmed, so the rest of the ramp cannot latch the clamp whatever GATE does. About 5 us after VDD is up POR crosses the Schmitt threshold, RELB falls, and the clear PMOS holds KB at VDD from then on. While the set path is armed, M21 also empties HOLD, so a hold left by an unpowered zap cannot keep the pull-down off at the start of the next ramp.

On a powered rail DET and POR already sit at VDD, so a lagging node cannot tell a zap from a ramp. A fast-edge sense can: SENSE lies behind 160 kOhm and 0.2 pF (about 30 ns), and the PMOS on it charges HOLD within a nanosecond of any edge of 10 ns or faster, while a 1 us ramp leaves SENSE only about 40 mV behind. HOLD turns PD off, so the pull-down is absent for the trigger from the first volts of the edge, in every state, and it stays absent for about a microsecond while a long NMOS empties HOLD, which covers the tail of an HBM discharge. While PD is high a further NMOS keeps HOLD empty, so the leakage of the sense PMOS during a ramp cannot creep it up. The sense PMOS needs its threshold of lag before it fills HOLD, so a kick acts earlier. C5 couples the edge onto KICK, which has no other load than M25 and R23, and M25 pulls PD down as soon as KICK passes an NMOS threshold, within the first volt of the edge. R23 empties KICK in about 40 ns, by which time HOLD has taken over, and a 2 us ramp leaves KICK near 30 mV. The 2 pF from GATE to VDD in the trigger lifts GATE in the first nanosecond, before the trigger has turned on. The trigger then carries the zap alone. The keeper cannot set, because DET sits at VDD and the set path is disarmed, before the release as after it. GATE falls through the bleed once DET has caught up with the rail.

The bleed is an rhigh resistor, so it is weaker cold and stronger hot. Cold, where the array needs most gate, a floating rail is held lower after a zap, and hot, where the array conducts from a low gate, the slow fall of GATE drains less of a sleeping rail.

When VDD falls a threshold below POR, the collapse detector in the release empties POR. A rail that is shorted by the clamp after an event, and a rail that decays within a few microseconds when its domain is put to sleep, both leave the release unreleased, so the next power-up or wake starts with the set path armed. A rail that sags more slowly drags POR along through the release resistor, so the release stays done and the clear PMOS keeps the keeper cleared through the wake.

## Blocks

All devices are kit devices. MOS junction areas are left to the kit's subcircuits. Sizes are those of the schematics in cells/.

### fc_rc_detector (VDD DET VSS)

| Device | Size | Reason |
|---|---|---|
| rppd | w 0.5 um, l 385 um (198 kOhm) | tau 0.5 us with the capacitor |
| cap_cmim | 41 x 41 um (2.5 pF), bottom plate on VSS | sets tau; 41 um rather than 40 um brings tau from 0.47 to 0.50 us with the trigger gate as load |

### fc_trigger (VDD DET GATE)

| Device | Size | Reason |
|---|---|---|
| sg13_lv_pmos, VDD to GATE, gate DET | 48 um in 8 fingers, L 0.13 um | carries a powered zap alone with the rail about 0.5 V above DET; its width is set by the fast edges |
| cap_cmim, GATE to VDD | 37 x 37 um (2 pF) | lifts GATE in the first nanosecond of a fast edge, before the trigger conducts |

### fc_gate_driver (VDD DET GATE RELB VSS)

| Device | Size | Reason |
|---|---|---|
| M2, keeper inverter PMOS, VDD to KB, gate GATE | 2 / 0.13 um | strong, so the latch sets only with GATE near VDD, even in weak inversion |
| M3, keeper inverter NMOS, SET to VSS, gate GATE | 0.15 / 2 um | weak, so the clear PMOS always wins |
| M8, set arm, KB to SET, gate ARM | 0.3 / 0.13 um | the set path conducts only while DET is low, so a powered rail never latches |
| M9, set hold, KB to SET, gate KBN | 0.3 / 0.13 um | holds a set latch once DET has recovered and the arm has fallen |
| M10, M11, inverter KB to KBN | 0.3 / 0.13 um each | |
| M12, M13, arm inverter DET to ARM | PMOS 0.15 / 1 um, NMOS 0.5 / 0.13 um | weak PMOS, so ARM falls once DET passes an NMOS threshold |
| M4, feedback PMOS, VDD to GATE, gate KB | 6 / 0.25 um | holds GATE near VDD against the bleed at 1 A and ss_hot |
| M5, clear PMOS, VDD to KB, gate RELB | 2 / 0.13 um | short, so it holds KB high against the keeper NMOS |
| C1, cap_cmim, KB to VDD | 5.7 x 5.7 um (50 fF) | KB rises with VDD at power-up |
| R2, rhigh, VDD to SENSE | w 0.5 um, l 50 um (160 kOhm) | about 30 ns with C2, so a 1 us ramp leaves SENSE 40 mV behind |
| C2, cap_cmim, SENSE to VSS | 11.5 x 11.5 um (0.2 pF) | |
| M14, sense PMOS, VDD to HOLD, gate SENSE | 8 / 0.13 um | charges HOLD within a nanosecond of a fast edge |
| C3, cap_cmim, HOLD to VSS | 18 x 18 um (0.5 pF) | holds the pull-down off, and slows any creep from the sense PMOS's leakage |
| M15, NMOS, HOLD to VSS, gate VDD | 0.15 / 100 um | empties HOLD in about a microsecond, the tail of an HBM discharge |
| M16, NMOS, HOLD to VSS, gate PD | 0.3 / 1 um | keeps HOLD empty while the pull-down is enabled |
| M17 to M20, NOR of HOLD and KBN to PD | PMOS 0.3 / 0.13 um in series, NMOS 2 / 0.13 um on HOLD, 0.3 / 0.13 um on KBN | weak pull-ups, so HOLD takes PD down from an NMOS threshold |
| M1, pull-down NMOS, GATE to VSS, gate PD | 6 / 0.13 um | sinks the trigger's weak-inversion current at the detector lag of a 1 us ramp (2 us at ff_hot) |
| R1, rhigh bleed, GATE to VSS | w 0.5 um, l 24.5 um (80 kOhm at 25 C) | holds GATE low at the start of a ramp, below the pull-down's threshold |
| M21, NMOS, HOLD to VSS, gate ARM | 0.3 / 0.13 um | empties HOLD while the set path is armed, so an unpowered zap leaves no hold for the next ramp; off on a powered rail |
| R3 to R22, rppd in series, KBN to TIMER | w 0.5 um, 20 bars of 87.5 um (0.9 MOhm) | keeper timer with C4; rppd for its small spread over the corners; bars, because Magic extracts a bent rppd as one device with both ends on one net |
| C4, cap_cmim, TIMER to VSS | 88 x 25.4 um (3.3 pF) | as large as the cell's width allows, for the hold at ss_hot; lies over the resistor bars and M15 |
| M22, M23, inverter TIMER to TIMERB | PMOS 0.5 / 0.13 um, NMOS 0.3 / 2 um | short PMOS, so TIMERB follows a fast edge and M24 stays off while the keeper sets; long NMOS against crowbar current |
| M24, timer clear PMOS, VDD to KB, gate TIMERB | 2 / 0.13 um | clears the keeper once TIMER passes the trip |
| C5, cap_cmim, VDD to KICK | 8 x 8 um (0.1 pF) | kick, with no threshold of lag |
| M25, NMOS, PD to VSS, gate KICK | 2 / 0.13 um | turns the pull-down off before HOLD fills; no wider, because drain capacitance on PD lets a 1.5 us ramp set the keeper at ff_hot (Design failures, Kick strength against fast ramps) |
| R23, rhigh, KICK to VSS | w 0.5 um, l 150 um | empties KICK in about 40 ns |

### fc_release (VDD RELB VSS)

The Schmitt inverter has input POR and output RELB. M1 to M3 are the NMOS side (M3 the feedback device to VDD), M4 to M6 the PMOS side (M6 the feedback device to VSS). M10 to M12 form the collapse detector.

| Device | Size | Reason |
|---|---|---|
| rhigh, VDD to POR | w 0.5 um, l 615 um (2.0 MOhm at tt) | tau 5 us with the capacitor; the model takes 0.04 um off the width, so the length is set from simulation, not from the sheet resistance |
| cap_cmim, POR to VSS | 40.8 x 40.8 um (2.5 pF) | release tau |
| M1, M2 | 0.15 / 2 um, 0.3 / 1 um | crowbar under 6 uA at the rising trip, small drain on RELB |
| M3 | 0.15 / 0.25 um | rising trip near 0.7 VDD |
| M4, M5 | 1 / 1.2 um, 0.5 / 1 um | crowbar under 7 uA at the falling trip; M5 narrow because its channel to POR loads RELB |
| M6 | 0.15 / 0.36 um | falling trip near 0.4 VDD |
| cap_cmim, RELB to VDD | 11 x 11 um (0.18 pF), top plate on RELB | RELB follows a 1.8 ns edge, which the long-channel stack cannot |
| M10, PMOS, source and well on POR, gate VDD | 0.5 / 0.5 um | on once VDD falls a threshold below POR, powered by the POR charge itself |
| M11, NMOS, LOSS to VSS, gate VDD | 0.15 / 4 um | holds LOSS low while powered |
| M12, NMOS, POR to VSS, gate LOSS | 0.3 / 1 um | empties POR after a collapse |

### fc_bigfet_array (VDD GATE VSS)

40 repeated sg13_lv_nmos of 60 um (12 fingers of 5 um), L 0.13 um, sources and bulks on VSS. The length and count come from a DC run of one unit over L and from the trade of HBM peak against standby leakage, both in BigFET array sizing.

## Top level

spice/fatfet_clamp.spice joins the blocks. The array's TopMetal1 rails are the macro's VDD and VSS pins, so the other blocks tap the pins directly and only the array sees the wiring resistance of its own straps and rails. That resistance is two resistors, summed from the drawn squares and cut counts in fatfet-clamp layout, section Strap and rail resistance, because the extraction holds capacitance only. With the typical contact and via resistance of the process specification they are 35 mOhm on the VDD side and 37 mOhm on the VSS side at 25 C, and with every cut at its maximum the sum is 127 mOhm, taken as 62 and 65 mOhm. Both carry 3500 ppm/K. The corner parameter wire selects the typical sums at tt (0) and the maximum at the other corners (1). The gate bus across the array is in the array's extraction, and 10 fF each on GATE, DET and RELB stand for the wires between the blocks. DET reaches the trigger and the driver's arm.

## Results

Figures from two runs on the extracted core: `signoff sim signoff/fatfet_clamp.toml hbm vftlp tlp dist_pos dist_neg detector function hbm_powered hbm_floating hbm_powering vftlp_powered zap_then_ramp zap_in_ramp supply_step --corner tt,ss_hot,ss_cold,ff_hot` on revision 89b2ddc, and `signoff sim signoff/fatfet_clamp.toml powerup standby` on revision 32d4926, whose cells are the same. The array, the trigger and the gate driver were extracted (capacitance only, with the strap and rail resistance of the top level), and the detector and release stage ran as schematics. The corners are those of the limits file: tt (1.2 V, 25 C, typical passives, typical cut resistance), ss_hot (1.08 V, 125 C, bcs), ss_cold (1.08 V, -40 C, wcs) and ff_hot (1.32 V, 125 C, wcs), the last three with the maximum cut resistance. Rows marked as the project's own are not in the specification.

| Row | tt | ss_hot | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| hbm_peak (V) | 1.30 | 1.58 | 1.40 | 1.33 | 2.4 |
| vftlp_peak (V) | 1.24 | 1.48 | 1.33 | 1.25 | 2.6 |
| tlp_mean (V) | 1.21 | 1.44 | 1.30 | 1.23 | 2.2 |
| powerup_peak (mA) | 0.0064 | 0.0038 | 0.0056 | 0.080 | 20 |
| powerup_settle (uA) | 0.27 | 0.98 | 5.6 | 26.6 | 100 |
| disturb_pos_rail, disturb_neg_rail (%) | 1.1e-5 | 7.4e-5 | 1.2e-6 | 0.0020 | 2 |
| disturb_pos_current, disturb_neg_current (uA) | 0.13 | 0.79 | 0.013 | 26.1 | 100 |
| detector_tau (us) | 0.50 | 0.41 | 0.60 | 0.62 | 0.3 to 1 |
| function (errors) | 0 | 0 | 0 | 0 | 0 |
| standby (uA, tt only) | 0.12 | | | | 2 |
| standby_hot (uA, ff_hot only, stretch) | | | | 26.0 | 20 |
| powerup_2us, own (mA) | 0.020 | 0.015 | 0.042 | 2.7 | 20 |
| powerup_fast_release, own, 0.2 us ramp (us) | 2.3 | 2.1 | 2.4 | 4.6 | 15 |
| vftlp_fast_peak, own, 100 ps rise (V) | 1.67 | 2.02 | 1.76 | 1.64 | 2.6 |
| hbm_powered_peak, own (V) | 2.05 | 1.92 | 2.01 | 2.04 | 2.4 |
| hbm_powering_early, own (V) | 2.32 | 2.27 | 2.30 | 2.23 | 2.4 |
| vftlp_powered_peak, own (V) | 2.51 | 2.46 | 2.49 | 2.44 | 2.6 |
| vftlp_powering_peak, own (V) | 2.44 | 2.42 | 2.41 | 2.37 | 2.6 |
| dist_pos_powering_current, dist_neg_powering_current, own (uA) | 4.8 | 1.0 | 1.0 | 31.0 | 100 |
| hbm_floating_early, hbm_floating_peak, own (V) | 2.39 | 2.32 | 2.39 | 2.30 | 2.4 |
| hbm_floating_recovery, own (V) | 2.08 | 2.11 | 1.96 | 1.38 | 2.0 |
| function_hold, own (V) | 0.010 | 0.021 | 0.006 | 0.010 | 0.1 |
| function_floating_peak, own (V) | 2.28 | 2.22 | 2.28 | 2.22 | 2.4 |
| function_sleep_rail, own (% of vdd) | 166 | 189 | 172 | 90.7 | at least 90 |
| function_wake, own (uA) | 0.040 | 0.73 | 0.075 | 26.1 | 100 |
| zap_then_ramp_peak, own, switched in 3 us after the zap (mA) | 0.017 | 0.016 | 0.16 | 0.43 | 20 |
| zap_then_ramp_late, own, 10 us after (mA) | 0.015 | 0.016 | 0.075 | 0.45 | 20 |
| zap_then_ramp_header, own (mA) | 0.014 | 0.014 | 345 | 0.41 | 20 |
| zap_in_ramp_early, own, zap 2 us into the ramp (uA) | 3.1 | 2.2 | 1.5 | 28.6 | 100 |
| zap_in_ramp_mid, own, 4 us into the ramp (uA) | 8.0 | 1.2 | 2.5 | 34.3 | 100 |
| zap_in_ramp_peak, own (V) | 1.30 | 1.58 | 1.40 | 1.33 | 2.4 |
| supply_step_0v3, own (mA) | 0.0018 | 0.0031 | 0.0011 | 0.076 | 1 |

Every specification row is met at every corner, and the function sequence has no error. The errors of the sequence count its unpowered stress, power-up, idle state and powered stress with the clear. Its zap on the sleeping rail and the wake after it are judged by rows of their own (function_floating_peak, function_sleep_rail, function_sleep_keeper, function_wake_gate, function_wake), all met. The 16 fixed-seed mismatch samples of the power-up bench at tt give at most 7.0 uA of peak current and 0.27 uA settled.

The powered benches feed the rail from a supply that can only source, so a zap lifts the rail off it and the rail floats on 1 nF. The kick turns the pull-down off within the first volt of the edge and the edge sense holds it off after that, so the peak of hbm_floating is its first nanoseconds, 2.39 V at tt and ss_cold against 2.4 V. Its second and third attempt records give the sizes tried and the circuits that were dropped. The rail still stands at 2.08 and 2.11 V at tt and ss_hot 5 us later. The powered rows keep 0.08 V (hbm_powering_early at tt) and 0.09 V (vftlp_powered_peak at tt) of margin at the corners, short of the 0.1 V aimed at. On 16 fixed-seed mismatch samples at ss_cold, hbm_powering_early reads 2.294 to 2.306 V and vftlp_powered_peak 2.490 to 2.501 V (a scratch copy of the configuration with samples = 16 on those two rows, `signoff sim CONFIG hbm_powering vftlp_powered --corner ss_cold --samples 16`, revision 89b2ddc, extracted core), against 2.390 to 2.405 V for hbm_powering_early before the kick. The powered stress of the function sequence keeps its supply through 1 Ohm, because it tests the clear PMOS, so its peak is held by that supply. Before the release the disturbance of the specification leaves KB within 3 uV of VDD from 2 us after it, so the keeper does not set on a powered rail.

A set keeper lets go after 2.1 to 4.6 us (powerup_fast_release), which is longer than the 1.6 us unpowered stress of the function sequence and ends before the release at every corner. The driver_times block deck reads the time from the end of the ramp until KB rises as 2.26, 1.88, 2.29 and 3.53 us at tt, ss_hot, ss_cold and ff_hot (schematic netlists, `python3 scripts/blocks.py --doc build/blocks.md` on revision 32d4926), so the margin over the unpowered stress is 0.3 us at ss_hot (Design failures, Keeper timer short at ss_hot). A zap inside the power-up ramp leaves at most 34 uA 6 us later. At ss_cold the clamp leaves the rail at 0.39 V after an unpowered zap with the keeper set, and a switch that only sources and closes 3 us after the zap is held at 345 mA (Design failures, Keeper held on a collapsed rail). Through 1 Ohm the supply pulls the rail to 0 V first and the keeper lets go.

The array sets the clamp voltage. At ss_hot it holds 1.33 A at 1.53 V in its own extracted run (array_iv), and the strap resistors with the maximum cut resistance add about 0.2 V at 125 C. The compact model has no avalanche or snapback, so breakdown itself is left to silicon.

At ff_hot the settle, disturbance and standby currents are the array's off-current (about 25 uA at 1.32 V), with about 1 uA from the rest. The stretch standby row is missed by 6 uA, and BigFET array sizing, section Unit count, gives the trade that keeps 40 units.

### Supply steps

The largest step of the supply in 2 ns that leaves the clamp off, with a mean current from 50 to 500 ns after the step of at most 1 mA, is 0.4 V at tt and ss_hot, 0.5 V at ss_cold and 0.3 V at ff_hot. The figures come from steps of 0.1 to 0.6 V on the extracted core, `python3 scripts/sweeps.py --only supply_step --jobs 2` on revision 89b2ddc (doc/sweeps/supply_step.csv). At ff_hot the 0.3 V step reads 0.076 mA, of which about 0.03 mA is the array's leakage at the raised supply, and a 0.4 V step fires the clamp at 184 mA.

## Sleep and wake

A power-gated domain is put to sleep by opening its header switch, and its rail then decays through the domain's own load. The sleep_wake bench powers the clamp up, opens the supply at 40 us with 1 nF of decoupling and a load resistor on the rail, and wakes it after a sleep time through a 2 us ramp. The header is modelled as 1 Ohm that can only source current, so the rail rises from wherever it decayed to. The table gives the rail at the end of the sleep and the peak clamp current during and after the wake. The runs are `signoff sim signoff/fatfet_clamp.toml sleep_wake --corner tt,ss_hot,ss_cold,ff_hot --at toff_us=3,10,30 --at rload=1k,10k,100k -j 2` on revision 03ff58d, on the extracted core. CI does not run this bench.

| Load, sleep | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 kOhm, 3 us | 0.06 V, 0.006 mA | 0.06 V, 0.006 mA | 0.06 V, 0.004 mA | 0.06 V, 5.5 mA |
| 1 kOhm, 10 us | 0.05 V, 0.006 mA | 0.05 V, 0.006 mA | 0.05 V, 0.004 mA | 0.05 V, 0.22 mA |
| 1 kOhm, 30 us | 0.05 V, 0.005 mA | 0.05 V, 0.006 mA | 0.05 V, 0.004 mA | 0.05 V, 0.22 mA |
| 10 kOhm, 3 us | 0.92 V, 0.004 mA | 0.83 V, 0.005 mA | 0.84 V, 0.003 mA | 0.96 V, 1.4 mA |
| 10 kOhm, 10 us | 0.46 V, 0.006 mA | 0.41 V, 0.006 mA | 0.42 V, 0.004 mA | 0.41 V, 58.7 mA |
| 10 kOhm, 30 us | 0.07 V, 0.006 mA | 0.07 V, 0.006 mA | 0.07 V, 0.004 mA | 0.07 V, 0.23 mA |
| 100 kOhm, 3 us | 1.23 V, 0.002 mA | 1.11 V, 0.003 mA | 1.11 V, 0.002 mA | 1.26 V, 0.044 mA |
| 100 kOhm, 10 us | 1.15 V, 0.003 mA | 1.03 V, 0.004 mA | 1.04 V, 0.003 mA | 1.02 V, 0.26 mA |
| 100 kOhm, 30 us | 0.94 V, 0.004 mA | 0.83 V, 0.004 mA | 0.85 V, 0.003 mA | 0.53 V, 38.1 mA |

No wake sets the keeper, and the clamp current falls back to its standby value within the run at every point. At ff_hot a rail that sagged to 0.4 to 0.5 V draws 38 to 59 mA during a 2 us wake, because DET starts from the sagged rail and lags the steep part of the wake. The two worst sags were woken again with slower ramps at ff_hot (`signoff sim signoff/fatfet_clamp.toml sleep_wake --corner ff_hot --at toff_us=10 --at rload=10k --at ramp_us=3,5,10 -j 2`, and the same with toff_us=30 and rload=100k, on revision 87226b3, extracted core).

| Sag before the wake | 3 us wake | 5 us wake | 10 us wake |
|---|---|---|---|
| 0.41 V (10 kOhm, 10 us) | 1.19 mA | 0.062 mA | 0.035 mA |
| 0.53 V (100 kOhm, 30 us) | 0.88 mA | 0.061 mA | 0.035 mA |

A rail that has sagged part of the way must therefore be woken no faster than 3 us at ff_hot, one step slower than the 2 us that the ramp map allows from 0 V there. The datasheet states this limit.

The two tables above are of the previous gate driver, with its pull-down stack. The present driver was run on the ff_hot column only, on its schematic with the array extracted (the same sleep_wake command at ff_hot, working tree of revision 7020484 with the present cells). It draws 0.46, 0.73 and 0.73 mA after 3, 10 and 30 us through 1 kOhm, 0.14, 0.38 and 0.82 mA through 10 kOhm, and 0.036, 0.087 and 0.33 mA through 100 kOhm. The two worst points of the old table fall from 58.7 and 38.1 mA to 0.38 and 0.33 mA, while the wakes from a fully drained rail rise from about 0.22 mA to 0.46 to 0.82 mA, because the trigger is twice as wide. No wake sets the keeper. The other corners and the slower partial-sag wakes were not rerun.

## Block figures

The figures of the trigger, gate driver and release decks that sized those blocks are in Block figures, regenerated by `make blocks`. The power-up ramp map is in Power-up ramp map (`make ramps`), and the runs at the crossings of the specification's ranges with their mismatch spreads are in Corner crossings (`make crossings`).
