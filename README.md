# fatfet-clamp

fatfet-clamp is an initial-on power-rail ESD clamp hard macro for the 1.2 V core domain of IHP SG13G2. It sits between VDD and VSS and has no other port. A 2.4 mm sg13_lv NMOS (the BigFET) carries the discharge. A PMOS trigger pulls the BigFET gate up from VDD whenever the macro is unpowered or the rail edge is fast, as in the PMOS-triggered initial-on concept (Implementation of Initial-On ESD Protection Concept With PMOS-Triggered SCR Devices in Deep-Submicron CMOS Technology, Section II). A weak keeper holds the clamp on through an unpowered event and lets go on its own timer about 2 to 4 us later, and a release stage clears it about 5 us after VDD is established, so a powered chip sees the clamp only for the detector time of a fast edge.

The main figure is the VDD-VSS peak under a 2 kV HBM discharge.

## Block diagram

```
 VDD ──┬───────────────┬──────────────────┬─────────────────────┬──────────────┐
       │               │                  │                     │              │
  fc_rc_detector   fc_trigger        fc_gate_driver         fc_release    fc_bigfet_array
  rppd 200 kOhm    PMOS 48/0.13,    edge sense, pull-down, rhigh 2 MOhm,   40 x NMOS
  cmim 2.5 pF      2 pF to VDD      armed keeper, timer,   cmim 2.5 pF,   60/0.13
       │           gate on DET      feedback, clear, bleed Schmitt,         │
       │               │             ▲    │    ▲           collapse reset   │
       └── DET ────────┴─────────────┘    │    │                │           │
                       └──── GATE ────────┴────┼────────────────┼───────────┘
                                               └──── RELB ──────┘
 VSS ──────────────────────────────────────────────────────────────────────────
```
| Cell | Ports | Contents | View in the sign-off |
|---|---|---|---|
| fc_rc_detector | VDD DET VSS | rppd 200 kOhm over cap_cmim 2.5 pF (tau 0.5 us at tt) | schematic |
| fc_trigger | VDD DET GATE | sg13_lv_pmos 48 um, L 0.13 um, gate on DET, and 2 pF from GATE to VDD | drawn, extracted |
| fc_gate_driver | VDD DET GATE RELB VSS | a pull-down that a 30 ns edge sense turns off for about 1 us on every fast edge, with its hold emptied while the set path is armed, a skewed keeper whose set path is armed only while DET is low, a kick that turns the pull-down off in the first volt of a fast edge, a keeper timer (0.9 MOhm rppd, 3.3 pF) that clears a set keeper after about 2 to 4.5 us, feedback PMOS, clear PMOS on RELB, 80 kOhm rhigh bleed, 50 fF from KB to VDD | drawn, extracted |
| fc_release | VDD RELB VSS | rhigh 2 MOhm and cap_cmim 2.5 pF (tau 5 us at tt) into a six-transistor Schmitt inverter, and a collapse detector that empties POR when VDD falls below it | schematic |
| fc_bigfet_array | VDD GATE VSS | 40 repeated sg13_lv_nmos of 60 um (12 x 5 um), L 0.13 um, drawn as 8 x 5 units | drawn, extracted |

The leaf cells are xschem schematics in cells/, and the drawn blocks are Magic Tcl scripts in layout/. The top level fatfet_clamp (spice/fatfet_clamp.spice) joins them, carries the strap and rail resistance of the drawn array (35 and 37 mOhm at 25 C with the typical cut resistance, 62 and 65 mOhm with the maximum, 3500 ppm/K, chosen by the corner parameter wire) and 10 fF of wiring on GATE, DET and RELB.

The documents in doc/ are the datasheet (fatfet-clamp datasheet, `make datasheet`), the design description (fatfet-clamp design), fatfet-clamp layout, fatfet-clamp model, BigFET array sizing, Design review, Design failures, and the generated pages Block figures (`make blocks`), Power-up ramp map (`make ramps`), Corner crossings (`make crossings`) and Comparison with the kit's core-supply clamp (`make kit-clamp`). doc/sweeps/ holds the sweeps of `make sweeps` as CSV files, doc/plots/ the plots of `make plots`, and doc/attempts/ the records of the four attempts at the floating-rail rows.

model/ holds the real-number SystemVerilog model fatfet_clamp_model, one module a block, and its fitted parameters for the four corners in model/params/. Its interface, equations and agreement with the transistors are in fatfet-clamp model.

## Results

The figures are from two runs on the extracted core: `signoff sim signoff/fatfet_clamp.toml hbm vftlp tlp dist_pos dist_neg detector function hbm_powered hbm_floating hbm_powering vftlp_powered zap_then_ramp zap_in_ramp supply_step --corner tt,ss_hot,ss_cold,ff_hot` on revision 89b2ddc, and `signoff sim signoff/fatfet_clamp.toml powerup standby` on revision 32d4926, whose cells are the same. The array, the trigger and the gate driver were extracted from their layouts (capacitance only, with the strap and rail resistance of the top level), and the detector and the release stage ran as schematics. The worst case is taken over tt, ss_hot, ss_cold and ff_hot, and ss_hot, ss_cold and ff_hot carry the maximum contact and via resistance (corner parameter wire). The real-number model was refitted to the present core with `make model-corners` on revision 48a7a15. Its HBM peak is within 0.2 to 2.1% of the transistors and its latch time within 2.9 to 8.6%, but it does not carry the kick of the gate driver yet, so model_function_current (up to 31.8%) and one check of model_dip at ss_hot miss and stand in the pending list (fatfet-clamp model, section Agreement). Rows marked as the project's own are not in the specification. The datasheet, the comparison with the kit's core-supply clamp, Block figures, Corner crossings, the ramp map and the plots still show earlier gate drivers and stand in the pending list.

| Row | Extracted, tt | Extracted, worst corner | Limit |
|---|---|---|---|
| HBM 2 kV, peak VDD-VSS | 1.30 V | 1.58 V (ss_hot) | at most 2.4 V (stretch 2.0 V at tt) |
| VF-TLP 1 A, 1.8 ns rise, peak | 1.24 V | 1.48 V (ss_hot) | at most 2.6 V |
| TLP 1 A, mean from 40 to 90 ns | 1.21 V | 1.44 V (ss_hot) | at most 2.2 V |
| Power-up to 1.32 V in 10 us, peak clamp current | 6.4 uA | 80 uA (ff_hot) | at most 20 mA |
| Power-up, largest current from 5 us after 90% VDD | 0.27 uA | 26.6 uA (ff_hot) | at most 100 uA |
| Power-up on 16 mismatch samples at tt, worst peak and settle | 7.0 uA, 0.27 uA | | 20 mA, 100 uA |
| Disturbance +10 V and -10 V, rail error and clamp current after 2 us | 1.1e-5 %, 0.13 uA | 0.0020 %, 26.1 uA (ff_hot) | 2 %, 100 uA |
| Standby current at 1.2 V (tt only) | 0.12 uA | | at most 2 uA |
| Standby current at 1.32 V, 125 C (ff_hot only, stretch) | | 26.0 uA | at most 20 uA |
| Detector time constant | 0.50 us | 0.41 to 0.62 us | 0.3 to 1 us |
| Function sequence, errors | 0 | 0 (every corner) | 0 |
| Power-up to 1.32 V in 2 us, peak clamp current (own) | 20 uA | 2.7 mA (ff_hot) | at most 20 mA |
| Power-up to 1.32 V in 0.2 us, which sets the keeper: time until the clamp lets go (own) | 2.3 us | 4.6 us (ff_hot), shortest 2.1 us (ss_hot) | at most 15 us |
| VF-TLP 1 A, 100 ps rise, peak (own) | 1.67 V | 2.02 V (ss_hot) | at most 2.6 V |
| 2 kV HBM on a rail fed through 1 Ohm and 5 nH, peak (own) | 2.05 V | 2.05 V (tt) | at most 2.4 V |
| 2 kV HBM 1 us after a 2 us ramp, before the release, first 200 ns (own) | 2.32 V | 2.32 V (tt) | at most 2.4 V |
| VF-TLP 1 A on the released rail and before the release, peak (own) | 2.51 V, 2.44 V | 2.51 V (tt), 2.44 V (tt) | at most 2.6 V |
| Disturbance before the release, rail error, clamp current, KB drop (own) | 0.0004 %, 4.8 uA, 0 V | 0.0024 %, 31 uA (ff_hot), 2.5 uV | 2 %, 100 uA, 0.1 V |
| 2 kV HBM on the released rail fed by a supply that only sources, first 200 ns and peak (own) | 2.39 V | 2.39 V (tt) | at most 2.4 V |
| The same rail 5 us after the zap (own) | 2.08 V | 2.11 V (ss_hot) | at most 2.0 V |
| 2 kV HBM on the sleeping rail of the function sequence, peak (own) | 2.28 V | 2.28 V (tt) | at most 2.4 V |
| Sleeping rail kept after that zap (own) | 166 % of vdd | 90.7 % (ff_hot) | at least 90 % |
| 2 us ramp through 1 Ohm, switched in 3 us and 10 us after a 2 kV zap on the unpowered rail, peak clamp current (own) | 0.017 mA, 0.015 mA | 0.43 mA, 0.45 mA (ff_hot) | at most 20 mA |
| The ramp 3 us after the zap through a switch that only sources (own) | 0.014 mA | 345 mA (ss_cold) | at most 20 mA |
| 2 kV HBM 2 us into the 10 us power-up ramp, peak, and clamp current 6 us after the zap (own) | 1.30 V, 3.1 uA | 1.58 V (ss_hot), 28.6 uA (ff_hot) | 2.4 V, 100 uA |
| The same zap 4 us into the ramp, clamp current 6 us after it (own) | 8.0 uA | 34.3 uA (ff_hot) | at most 100 uA |
| Supply step of 0.3 V in 2 ns on the released rail, mean clamp current from 50 to 500 ns after it (own) | 0.0018 mA | 0.076 mA (ff_hot) | at most 1 mA |

The supply of the powered benches can only source current, so a zap lifts the rail off it and the rail floats on 1 nF of decoupling. The kick in the gate driver turns the pull-down off within the first volt of the edge, so the turn-on spike on the floating rail now stays under 2.4 V at every corner, by 12 mV at tt, and the powered rows keep 0.08 to 0.09 V of margin (fatfet-clamp design, section Results). The floating rail still stands at 2.11 V at ss_hot 5 us after the zap. The powered stress of the function sequence keeps its supply through 1 Ohm, because it tests the clear PMOS, so its printed peak is held by that supply. The keeper timer ends a keeper that a fast power-up or a zap inside a ramp sets, ahead of the release. At ss_cold it does not end a keeper on a rail that the zap left at 0.39 V before a switch closes 3 us later, so that row is open (Design failures, Keeper held on a collapsed rail). The figures at every corner and the sleep and wake runs are in the design description, sections Results and Sleep and wake.

### Limits of use

A step of the powered supply is an edge to the clamp as well. The largest step in 2 ns that leaves the clamp off (mean current from 50 to 500 ns after it at most 1 mA) is 0.4 V at tt and ss_hot, 0.5 V at ss_cold and 0.3 V at ff_hot, from the supply-step sweep of 0.1 to 0.6 V on the extracted core (`python3 scripts/sweeps.py --only supply_step --jobs 2` on revision 89b2ddc, doc/sweeps/supply_step.csv). A supply that can step by more than 0.3 V on the released rail must not be used with this clamp. A wake ramp of 2 us or slower leaves the clamp off at every corner (powerup_2us). With the driver as schematic a 1.5 us ramp drew 3.8 mA at ff_hot, and a 1 us ramp set the keeper there even before the kick was added (Design failures, Kick strength against fast ramps).

## Use

The project needs the IHP SG13G2 kit under $PDK_ROOT, xschem, ngspice, Magic, KLayout's Python module, Icarus Verilog, Python 3.11 or newer, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off. The script tests and the plots need matplotlib and the klayout package, which .ci/run installs, pinned, into a virtual environment under build/venv and puts first on PATH.

The macro has no logic: its keeper and release are analog state held on capacitors, with no clock, register or digital input. There is therefore no logic bench, no OpenROAD flow and no logic fault. Its model is the real-number model in model/, held to the transistors by the benches model and model_testbench.

| Command | What it does |
|---|---|
| `make typ` | netlists the schematics, draws the layouts and runs every bench of the whole clamp at tt, then prints the table of figures against limits and fails if a row is missed. A row listed in signoff/pending shows as missed there too |
| `make post` | every bench of the whole clamp on the extracted core at every corner, then the tables |
| `make hbm CORNER=ss TEMP=125` | one bench at one corner; CORNER is a corner name (tt, ss_hot, ss_cold, ff_hot) or a process (tt, ss, ff) with TEMP |
| `make layout` | the GDS of fc_bigfet_array, fc_trigger and fc_gate_driver into build/gds/; `make layout-png` draws doc/layout.png from them |
| `make check` | builds everything from source, runs the script tests, then `signoff run` on each configuration in signoff/ |
| `make model CORNER=tt` | fits the model from block runs at one corner, compares it with the extracted transistors and runs the power-gating testbench tests/tb_power_gating.sv in Icarus (the benches model and model_testbench) |
| `make model-corners` | the same at every corner, and copies the fitted parameters to model/params/ |
| `make schematic` | every bench of the whole clamp on the schematic at every corner, as `make post` does on the extracted core |
| `make datasheet` | writes doc/datasheet.md from the runs of `make post`, `make schematic`, `make model-corners` and `make sweeps`, which it does not rerun |
| `make sweeps` | the pulse-level, negative-stress, powered-zap, supply-step and ramp-rate sweeps on the extracted core, as CSV files in doc/sweeps/. `python3 scripts/sweeps.py --only supply_step` runs one sweep alone, and `--schematic` runs it on the schematics into build/ |
| `make plots`, `make kit-clamp` | the datasheet's plots in doc/plots/, and the comparison with the kit's core-supply clamp |
| `make blocks`, `make ramps`, `make crossings` | runs outside CI that regenerate Block figures, Power-up ramp map and Corner crossings in doc/ |

The benches of the whole clamp are hbm, vftlp (with a 100 ps rise for vftlp_fast_peak), tlp, powerup, dist_pos and dist_neg (on the released rail and before the release), standby, detector, function, hbm_powered, hbm_floating, hbm_powering, vftlp_powered, zap_then_ramp (a 2 us ramp switched in 3 or 10 us after an unpowered zap), zap_in_ramp (a zap inside the specified power-up ramp) and supply_step (a step of the released rail's supply), plus unit_dc for the array sizing, sleep_wake for sleep and wake of a power-gated rail, hbm_neg and tlp_neg for negative stress in the sweeps, and the command benches model and model_testbench for the real-number model. The drawn blocks have their own benches: array_iv, trigger_edge and driver_hold, which also holds the driver's own row driver_clear (the clear PMOS lets a set keeper go within 0.3 us of RELB falling) and its planted fault driver_clear_disabled. CI runs `.ci/run`, which calls `make check` and prints signoff/pending.

## Sign-off status

| Configuration | Verdict | Open items |
|---|---|---|
| signoff/fc_bigfet_array.toml | SIGNOFF PASS | none |
| signoff/fc_trigger.toml | SIGNOFF PASS | none |
| signoff/fc_gate_driver.toml | SIGNOFF PASS | none |
| signoff/fatfet_clamp.toml | SIGNOFF OPEN | the floating-rail recovery row, the power-up through a switch that only sources soon after a zap at ss_cold, and the detector, release and macro configurations that come with the drawing of the whole macro |

Everything that is not met or not built stands in signoff/pending with its reason. The floating-rail recovery row is unmet after four recorded attempts (Design failures, Powered path against wake and supply recovery, and the record of the fourth attempt), while the floating-rail peak and turn-on rows are met since the kick, the second of the turn-on attempts. The power-up through a switch that only sources, 3 us after an unpowered zap, misses at ss_cold after its second attempt, and the keeper's latch time at ss_hot falls 0.12 us short of 2 us. The function rows are met at every corner.

A clean clone of revision a160b3b passed `.ci/run` with an empty HOME in 3168 s on 8 cores, with no other simulation running. Of that, `signoff run signoff/fatfet_clamp.toml` spent 2162 s on its rows at every corner, of which the model bench, with its fit and its comparisons with the transistors at each corner, is the longest, and 900 s on its three planted faults, and the three block configurations took under two minutes together. CI aims at 30 minutes and misses that by 23 minutes, which stands in the pending list.
