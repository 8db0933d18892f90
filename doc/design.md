# fatfet-clamp design

The clamp is an sg13_lv NMOS array between VDD and VSS whose gate (GATE) is driven high by a PMOS trigger whenever its detector node (DET) lags VDD. DET sits on a 2.5 pF capacitor behind 200 kOhm, so an unpowered macro, or a powered one hit by a fast edge, turns the array on from the first volts of the event. This is the initial-on concept of the PMOS-triggered clamp (Implementation of Initial-On ESD Protection Concept With PMOS-Triggered SCR Devices in Deep-Submicron CMOS Technology, Sections II and IV), with an NMOS array in place of the SCR, which the kit does not have.

## Operation

Unpowered, every node is at VSS. An ESD edge lifts VDD while DET stays low, and the trigger pulls GATE up with VDD. The keeper inverter sees GATE high and pulls KB low, which turns the pull-down off and the feedback PMOS on. The feedback PMOS then holds GATE at VDD after DET has recharged, so the clamp stays on for the rest of the event. The release output RELB follows VDD during the event because its input (POR) sits on the release capacitor, so the clear PMOS stays off.

The keeper lets go by itself once the clamp has drained the rail to the point where the feedback PMOS can no longer hold GATE against the bleed. The function bench reads that voltage just before the supply is switched in (vdd_letgo): 0.45 V at tt, 0.31 V at ss_hot and 0.56 V at ss_cold, while at ff_hot the array leakage drains the rail to 0 V. A power-up that follows an event therefore starts with the latch cleared. The function bench holds that by counting an error for any clamp current above 20 mA during its power-up.

At a normal power-up (10 us ramp) DET lags VDD by less than 0.1 V and the trigger stays in weak inversion. The 30 kOhm bleed sinks its off-current while the pull-down is below threshold, and KB rises with VDD through its 50 fF to VDD and the keeper PMOS, so the latch powers up cleared. About 5 us after VDD is up POR crosses the Schmitt threshold, RELB falls, and the clear PMOS holds KB at VDD from then on.

On a powered rail a fast edge still fires the trigger, which overpowers the pull-down. The keeper cannot hold because KB is held high, so GATE falls once DET recovers, within one to two detector time constants.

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
| sg13_lv_pmos | 48 um in 8 fingers, L 0.13 um, n-well on VDD | GATE within 5 mV of VDD 2 ns into a 1.8 ns edge at ss_hot; minimum length for drive, since the bleed sinks its leakage |

### fc_gate_driver (VDD GATE RELB VSS)

| Device | Size | Reason |
|---|---|---|
| pull-down NMOS, GATE to VSS, gate KB | 1 / 0.5 um | weak, so the trigger wins by at least 4 on a powered edge (5.4 at ss_cold) |
| keeper inverter PMOS and NMOS, GATE to KB | 0.5 / 1 um each | light load on GATE; the long NMOS always loses to the clear PMOS |
| feedback PMOS, VDD to GATE, gate KB | 6 / 0.25 um | holds GATE near VDD against the bleed at 1 A and ss_hot |
| clear PMOS, VDD to KB, gate RELB | 2 / 0.13 um | short, so it holds KB high against the keeper NMOS |
| bleed rppd, GATE to VSS | w 0.5 um, l 58 um (30 kOhm) | sinks the trigger's off-current at ff_hot power-up |
| cap_cmim, KB to VDD | 5.7 x 5.7 um (50 fF) | KB rises with VDD at power-up |

### fc_release (VDD RELB VSS)

The Schmitt inverter has input POR and output RELB. M1 to M3 are the NMOS side (M3 the feedback device to VDD), M4 to M6 the PMOS side (M6 the feedback device to VSS).

| Device | Size | Reason |
|---|---|---|
| rhigh, VDD to POR | w 0.5 um, l 615 um (2.0 MOhm at tt) | tau 5 us with the capacitor; the model takes 0.04 um off the width, so the length is set from simulation, not from the sheet resistance |
| cap_cmim, POR to VSS | 40.8 x 40.8 um (2.5 pF) | release tau |
| M1, M2 | 0.15 / 2 um, 0.3 / 1 um | crowbar under 6 uA at the rising trip, small drain on RELB |
| M3 | 0.15 / 0.25 um | rising trip near 0.7 VDD |
| M4, M5 | 1 / 1.2 um, 0.5 / 1 um | crowbar under 7 uA at the falling trip; M5 narrow because its channel to POR loads RELB |
| M6 | 0.15 / 0.36 um | falling trip near 0.4 VDD |
| cap_cmim, RELB to VDD | 11 x 11 um (0.18 pF), top plate on RELB | RELB follows a 1.8 ns edge, which the long-channel stack cannot |

### fc_bigfet_array (VDD GATE VSS)

40 repeated sg13_lv_nmos of 60 um (12 fingers of 5 um), L 0.13 um, sources and bulks on VSS. The length and count come from a DC run of one unit over L, described in BigFET array sizing. At 0.15 um the array would leak more than its 50 uA budget at ff_hot with GATE at 20 mV. The kit's threshold falls with length, so 0.13 um gives both the most drive and the least leakage.

## Results over the corners

Schematic figures, each from `signoff sim` of one bench at one corner on the netlists of this revision (the same runs that `make check` makes). The corners are those of the limits file: tt (1.2 V, 25 C, typical passives), ss_hot (1.08 V, 125 C, bcs), ss_cold (1.08 V, -40 C, wcs) and ff_hot (1.32 V, 125 C, wcs).

| Row | tt | ss_hot | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| hbm_peak (V) | 1.33 | 1.57 | 1.39 | 1.32 | 2.4 |
| vftlp_peak (V) | 1.26 | 1.47 | 1.35 | 1.24 | 2.6 |
| tlp_mean (V) | 1.24 | 1.43 | 1.30 | 1.22 | 2.2 |
| powerup_peak (mA) | 0.0064 | 0.0033 | 0.0056 | 0.036 | 20 |
| powerup_settle (uA) | 0.25 | 0.96 | 5.6 | 26.9 | 100 |
| disturb_pos_rail, disturb_neg_rail (%) | 8.5e-6 | 7.2e-5 | 4.7e-7 | 0.0020 | 2 |
| disturb_pos_current, disturb_neg_current (uA) | 0.10 | 0.78 | 0.005 | 26.4 | 100 |
| detector_tau (us) | 0.50 | 0.41 | 0.60 | 0.62 | 0.3 to 1 |
| function (errors) | 0 | 0 | 0 | 0 | 0 |
| largest GATE during power-up (mV, powerup gate_max) | 4.1 | 4.0 | 4.3 | 35.8 | |
| VDD - GATE at 1.5 us of the function stress (mV) | 57 | 77 | 46 | 65 | 100 |
| standby (uA, tt only) | 0.10 | | | | 2 |
| standby_hot (uA, ff_hot only, stretch) | | | | 26.4 | 20 |

The 16 fixed-seed mismatch samples of the power-up bench at tt give at most 7.0 uA of peak current and 0.25 uA settled.

The array sets the clamp voltage. At ss_hot it holds 1.33 A at 1.53 V in a DC run, against the 2.25 V budget, and the rails add about 0.1 V at 125 C. The peak stays below the 2.0 V minimum drain-source breakdown of the process at 0.13 um. The compact model has no avalanche or snapback, so breakdown itself is left to silicon.

At ff_hot the settle, disturbance and standby currents are the array's off-current (25 uA at 1.32 V), with about 1.3 uA from the rest. The stretch standby row at ff_hot (20 uA) is missed by 6.4 uA. About 28 units would meet it, at the cost of drive margin that now covers the strap resistance inside the array, which no simulated netlist holds because extraction is capacitance only. The 40 units are kept until the layout gives that resistance.

## Block figures from design runs

The figures below come from transient and DC runs of each block's schematic netlist made while the blocks were sized, with stand-in loads (the array gate for the trigger and driver, the clear PMOS gate and 10 fF for RELB). Those decks are not part of the project, and the whole-clamp benches above are what CI holds. The driver runs used a 4 um feedback PMOS, which is off in every case of this table.

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| trigger to pull-down current ratio on a powered edge | 7.1 | 8.6 | 5.4 | 12.0 |
| fc_release supply current, worst over POR and 1.08 to 1.32 V | 6.8 uA | 4.6 uA | 6.7 uA | 6.7 uA |
| release time constant | 5.1 us | 2.7 us | 8.1 us | 5.5 us |
| Schmitt rising and falling trip at vdd | 0.82, 0.47 V | 0.72, 0.44 V | 0.71, 0.40 V | 0.94, 0.56 V |
| largest VDD - RELB on a 1.8 ns edge to 2.6 V | 0.19 V | 0.21 V | 0.17 V | 0.19 V |
| POR at the end of a 1.6 us event at 2 V, against the rising trip | 0.55, 1.48 V | 0.89, 1.47 V | 0.37, 1.46 V | 0.51, 1.50 V |

At ss_hot the release time constant is shorter than the 10 us ramp, so RELB falls during the power-up, near VDD = 0.7 V. The coupling capacitor on RELB lifts it by 0.6 to 0.8 V on a 10 ns bump of a powered rail to 2.0 V. VDD - RELB never falls below vdd there, so the clear PMOS is not weakened, and RELB is back under 0.1 V about 1 ns after the bump.

## Bench sensitivity

Two cases of the design review were rerun on patched copies of the schematics, outside CI, to show that the whole-clamp benches see them.

| Patch | Bench and corner | Result |
|---|---|---|
| feedback PMOS narrowed from 6 um to 0.15 um | function at tt, ss_hot, ff_hot | VDD - GATE at 1.5 us of 0.62, 0.85 and 0.27 V, one error each |
| bleed lengthened from 30 kOhm to 3 MOhm | powerup at ff_hot | 447 mA peak clamp current, GATE up to 0.85 V |

The planted faults of the sign-off configuration (the detector rppd typed as 2 MOhm, the release rhigh typed as 200 kOhm) sit in the two blocks that stay schematic, so they keep moving a figure once the other blocks are extracted.
