# fatfet-clamp

fatfet-clamp is an initial-on power-rail ESD clamp hard macro for the 1.2 V core domain of IHP SG13G2. It sits between VDD and VSS and has no other port. A 2.4 mm sg13_lv NMOS (the BigFET) carries the discharge. A PMOS trigger pulls the BigFET gate up from VDD whenever the macro is unpowered or the rail edge is fast, as in the PMOS-triggered initial-on concept (Implementation of Initial-On ESD Protection Concept With PMOS-Triggered SCR Devices in Deep-Submicron CMOS Technology, Section II). A weak keeper holds the clamp on through an unpowered event, and a release stage clears the keeper about 5 us after VDD is established, so a powered chip sees the clamp only for the detector time of a fast edge.

The main figure is the VDD-VSS peak under a 2 kV HBM discharge.

## Block diagram

```
 VDD ──┬───────────────┬──────────────────┬─────────────────────┬──────────────┐
       │               │                  │                     │              │
  fc_rc_detector   fc_trigger        fc_gate_driver         fc_release    fc_bigfet_array
  rppd 200 kOhm    PMOS 24/0.18,    pull-down, stack,      rhigh 2 MOhm,   40 x NMOS
  cmim 2.5 pF      1 pF to VDD      keeper, feedback,      cmim 2.5 pF,    60/0.13
       │           gate on DET      clear, 30 kOhm bleed   Schmitt,         │
       │               │                  │    ▲           collapse reset   │
       └── DET ────────┘                  │    │                │           │
                       └──── GATE ────────┴────┼────────────────┼───────────┘
                                               └──── RELB ──────┘
 VSS ──────────────────────────────────────────────────────────────────────────
```

| Cell | Ports | Contents | View in the sign-off |
|---|---|---|---|
| fc_rc_detector | VDD DET VSS | rppd 200 kOhm over cap_cmim 2.5 pF (tau 0.5 us at tt) | schematic |
| fc_trigger | VDD DET GATE | sg13_lv_pmos 24 um, L 0.18 um, gate on DET, and 1 pF from GATE to VDD | drawn, extracted |
| fc_gate_driver | VDD GATE RELB VSS | standing pull-down, pull-down stack gated by RELB and KB, skewed keeper inverter, feedback PMOS, clear PMOS on RELB, 30 kOhm bleed, 50 fF from KB to VDD | drawn, extracted |
| fc_release | VDD RELB VSS | rhigh 2 MOhm and cap_cmim 2.5 pF (tau 5 us at tt) into a six-transistor Schmitt inverter, and a collapse detector that empties POR when VDD falls below it | schematic |
| fc_bigfet_array | VDD GATE VSS | 40 repeated sg13_lv_nmos of 60 um (12 x 5 um), L 0.13 um, drawn as 8 x 5 units | drawn, extracted |

The leaf cells are xschem schematics in cells/, and the drawn blocks are Magic Tcl scripts in layout/. The top level fatfet_clamp (spice/fatfet_clamp.spice) joins them, carries the strap and rail resistance of the drawn array (35 and 37 mOhm at 25 C with 3500 ppm/K) and 10 fF of wiring on GATE, DET and RELB.

The documents in doc/ are the datasheet (fatfet-clamp datasheet, `make datasheet`), the design description (fatfet-clamp design), fatfet-clamp layout, fatfet-clamp model, BigFET array sizing, Design review, Design failures, and the generated pages Block figures (`make blocks`), Power-up ramp map (`make ramps`), Corner crossings (`make crossings`) and Comparison with the kit's core-supply clamp (`make kit-clamp`). doc/sweeps/ holds the sweeps of `make sweeps` as CSV files, doc/plots/ the plots of `make plots`, and doc/attempts/ the records of the three attempts at the floating-rail rows.

model/ holds the real-number SystemVerilog model fatfet_clamp_model, one module a block, and its fitted parameters for the four corners in model/params/. Its interface, equations and agreement with the transistors are in fatfet-clamp model.

## Results

The schematic column is from `signoff sim signoff/fatfet_clamp.toml ... --corner tt --schematic` on revision 03ff58d (every cell as its schematic netlist). The extracted columns are from `make post` on revision 03ff58d (array, trigger and gate driver extracted from their layouts, detector and release as schematics). The worst case is taken over tt, ss_hot, ss_cold and ff_hot. The model column is the real-number model at tt from `make model-corners` on revision 5ba451f, for the rows that the bench model runs on the model; its agreement with the transistors at every corner is in fatfet-clamp model, section Agreement. Rows marked as the project's own are not in the specification. Every row at every corner is in fatfet-clamp datasheet.

| Row | Schematic, tt | Extracted, tt | Extracted, worst corner | Limit | Model, tt |
|---|---|---|---|---|---|
| HBM 2 kV, peak VDD-VSS | 1.30 V | 1.30 V | 1.53 V (ss_hot) | at most 2.4 V (stretch 2.0 V at tt) | 1.31 V |
| VF-TLP 1 A, 1.8 ns rise, peak | 1.35 V | 1.34 V | 1.59 V (ss_hot) | at most 2.6 V |  |
| TLP 1 A, mean from 40 to 90 ns | 1.22 V | 1.22 V | 1.41 V (ss_hot) | at most 2.2 V |  |
| Power-up to 1.32 V in 10 us, peak clamp current | 6.4 uA | 6.4 uA | 31 uA (ff_hot) | at most 20 mA |  |
| Power-up, largest current from 5 us after 90% VDD | 0.25 uA | 0.25 uA | 26.5 uA (ff_hot) | at most 100 uA |  |
| Power-up on 16 mismatch samples at tt, worst peak and settle | 7.1 uA, 0.25 uA | 6.7 uA, 0.25 uA | | 20 mA, 100 uA |  |
| Power-up to 1.32 V in 2 us, peak clamp current (own) | 6.7 uA | 7.6 uA | 0.52 mA (ff_hot) | at most 20 mA |  |
| Disturbance +10 V, rail error and clamp current after 2 us | 8.4e-6 %, 0.10 uA | 8.3e-6 %, 0.10 uA | 0.0020 %, 26.0 uA (ff_hot) | 2 %, 100 uA |  |
| Disturbance -10 V, rail error and clamp current after 2 us | 9.3e-6 %, 0.11 uA | 9.3e-6 %, 0.11 uA | 0.0020 %, 26.0 uA (ff_hot) | 2 %, 100 uA |  |
| Standby current at 1.2 V (tt only) | 0.10 uA | 0.10 uA | | at most 2 uA |  |
| Standby current at 1.32 V, 125 C (ff_hot only, stretch) | | | 26.0 uA | at most 20 uA |  |
| Detector time constant | 0.50 us | 0.50 us | 0.41 to 0.62 us | 0.3 to 1 us |  |
| Function sequence, errors | 1 | 1 | 1 (tt, ss_hot, ss_cold) | 0 | 1 |
| Function, VDD - GATE 1.5 us into the stress (own) | 26 mV | 26 mV | 36 mV (ss_hot) | at most 0.1 V | 26 mV |
| Function, clamp current after the wake (own) | 0.024 uA | 0.024 uA | 25.9 uA (ff_hot) | at most 100 uA | 0.098 uA |
| 2 kV HBM on a rail fed through 1 Ohm and 5 nH, peak (own) | 2.00 V | 2.04 V | 2.06 V (ss_cold) | at most 2.4 V | 2.14 V |
| 2 kV HBM on a rail floating on 1 nF, peak (own) | 2.70 V | 2.70 V | 2.71 V (ss_cold) | at most 2.4 V | 2.73 V (in the function sequence) |
| Floating rail 5 us after that zap (own) | 2.65 V | 2.66 V | 2.66 V (tt) | at most 2.0 V |  |

A blank model cell is a row that the model is not run on. The function sequence's one error in these runs is its zap on the sleeping rail, the case of the floating-rail rows. The bench no longer counts that zap or the wake after it among its errors, and rows of the project's own judge them, so the sequence has 0 errors at tt and the zap peaks at 2.70 V (`signoff sim signoff/fatfet_clamp.toml function --corner tt` on the extracted core, working tree of revision 7020484). The figures at every corner, and the sleep and wake runs, are in the design description, sections Results and Sleep and wake.

## Use

The project needs the IHP SG13G2 kit under $PDK_ROOT, xschem, ngspice, Magic, KLayout's Python module, Icarus Verilog, Python 3.11 or newer, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off. The plots outside CI also need matplotlib.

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
| `make sweeps` | the pulse-level, negative-stress, powered-zap and ramp-rate sweeps on the extracted core, as CSV files in doc/sweeps/ |
| `make plots`, `make kit-clamp` | the datasheet's plots in doc/plots/, and the comparison with the kit's core-supply clamp |
| `make blocks`, `make ramps`, `make crossings` | runs outside CI that regenerate Block figures, Power-up ramp map and Corner crossings in doc/ |

The benches of the whole clamp are hbm, vftlp, tlp, powerup, dist_pos, dist_neg, standby, detector, function, hbm_powered and hbm_floating, plus unit_dc for the array sizing, sleep_wake for sleep and wake of a power-gated rail, hbm_neg and tlp_neg for negative stress in the sweeps, and the command benches model and model_testbench for the real-number model. The drawn blocks have their own benches: array_iv, trigger_edge and driver_hold. CI runs `.ci/run`, which calls `make check` and prints signoff/pending.

## Sign-off status

| Configuration | Verdict | Open items |
|---|---|---|
| signoff/fc_bigfet_array.toml | SIGNOFF PASS | none |
| signoff/fc_trigger.toml | SIGNOFF PASS | none |
| signoff/fc_gate_driver.toml | SIGNOFF PASS | none |
| signoff/fatfet_clamp.toml | SIGNOFF OPEN | the two floating-rail rows, the peak of the function sequence's zap on the sleeping rail and the model's function current row |

Everything that is not met or not built stands in signoff/pending with its reason. The model agreement row holds at every corner (0.2 to 1.1%), and of the model's own rows only the clamp current in the function sequence misses, at ss_cold. The floating-rail rows are unmet after three recorded attempts (Design failures, Powered path against wake and supply recovery), and the function sequence misses only the peak of its zap on a sleeping rail, the same case.

A clean clone of revision f95cc1b passed `.ci/run` with an empty HOME in 1170 s on 8 cores, with no other simulation running. Of that, `signoff run signoff/fatfet_clamp.toml` spent 810 s on its rows at every corner, of which the model bench's comparison with the transistors is the longest, and 318 s on its four planted faults, and the three block configurations took under a minute together. CI aims at 30 minutes.
