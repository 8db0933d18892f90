# fatfet-clamp

fatfet-clamp is an initial-on power-rail ESD clamp hard macro for the 1.2 V core domain of IHP SG13G2. It sits between VDD and VSS and has no other port. A 2.4 mm sg13_lv NMOS (the BigFET) carries the discharge. A PMOS trigger pulls the BigFET gate up from VDD whenever the macro is unpowered or the rail edge is fast, as in the PMOS-triggered initial-on concept (Implementation of Initial-On ESD Protection Concept With PMOS-Triggered SCR Devices in Deep-Submicron CMOS Technology, Section II). A weak keeper holds the clamp on through an unpowered event, and a release stage clears the keeper about 5 us after VDD is established, so a powered chip sees the clamp only for the detector time of a fast edge.

The main figure is the VDD-VSS peak under a 2 kV HBM discharge.

## Block diagram

```
 VDD ──┬───────────────┬──────────────────┬─────────────────────┬──────────────┐
       │               │                  │                     │              │
  fc_rc_detector   fc_trigger        fc_gate_driver         fc_release    fc_bigfet_array
  rppd 200 kOhm    PMOS 48/0.13     pull-down, keeper,     rhigh 2 MOhm,   40 x NMOS
  cmim 2.5 pF      gate on DET      feedback and clear     cmim 2.5 pF,    60/0.13
       │               │            PMOS, 30 kOhm bleed    Schmitt          │
       └── DET ────────┘                  │    ▲                │           │
                       └──── GATE ────────┴────┼────────────────┼───────────┘
                                               └──── RELB ──────┘
 VSS ──────────────────────────────────────────────────────────────────────────
```

| Cell | Ports | Contents |
|---|---|---|
| fc_rc_detector | VDD DET VSS | rppd 200 kOhm over cap_cmim 2.5 pF (tau 0.5 us at tt) |
| fc_trigger | VDD DET GATE | sg13_lv_pmos 48 um, L 0.13 um, gate on DET |
| fc_gate_driver | VDD GATE RELB VSS | pull-down on KB, keeper inverter GATE to KB, feedback PMOS, clear PMOS on RELB, 30 kOhm bleed, 50 fF from KB to VDD |
| fc_release | VDD RELB VSS | rhigh 2 MOhm and cap_cmim 2.5 pF (tau 5 us at tt) into a six-transistor Schmitt inverter |
| fc_bigfet_array | VDD GATE VSS | 40 repeated sg13_lv_nmos of 60 um (12 x 5 um), L 0.13 um |

The leaf cells are xschem schematics in cells/. The top level fatfet_clamp (spice/fatfet_clamp.spice) joins them and adds the estimated wire loads: 30 mOhm a rail at 25 C with 3500 ppm/K, 300 fF on GATE and 10 fF on DET and RELB. The documents in doc/ are the design description (fatfet-clamp design), BigFET array sizing, Design review and Design failures.

## Results at typical

Schematic figures at tt (1.2 V, 25 C, typical passives) from `make typ`, which the tt runs of the clean-clone CI run of revision 1505fcc repeat. No layout is drawn yet, so no figure here is extracted.

| Row | Figure | Limit | Source |
|---|---|---|---|
| HBM 2 kV, peak VDD-VSS | 1.33 V | at most 2.4 V (stretch 2.0 V) | schematic, make typ |
| HBM rise into a short | 8.6 ns | at most 10 ns | schematic, make typ |
| VF-TLP 1 A, 1.8 ns rise, peak | 1.26 V | at most 2.6 V | schematic, make typ |
| TLP 1 A, mean from 40 to 90 ns | 1.24 V | at most 2.2 V | schematic, make typ |
| Power-up to 1.32 V in 10 us, peak clamp current | 6.4 uA | at most 20 mA | schematic, make typ |
| Power-up, largest current from 14 us | 0.25 uA | at most 100 uA | schematic, make typ |
| Power-up on 16 mismatch samples, worst peak and settle | 7.0 uA, 0.25 uA | 20 mA, 100 uA | schematic, make typ |
| Disturbance +10 V, rail error and clamp current after 2 us | 8.5e-6 %, 0.10 uA | 2 %, 100 uA | schematic, make typ |
| Disturbance -10 V, rail error and clamp current after 2 us | 8.5e-6 %, 0.10 uA | 2 %, 100 uA | schematic, make typ |
| Standby current at 1.2 V | 0.10 uA | at most 2 uA | schematic, make typ |
| Detector time constant | 0.50 us | 0.3 to 1 us | schematic, make typ |
| Function sequence, errors | 0 | 0 | schematic, make typ |

The figures at every corner are in the design description, section Results over the corners.

## Use

The project needs the IHP SG13G2 kit under $PDK_ROOT, xschem, ngspice, Python 3.11 or newer, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make typ` | netlists the schematics and runs every bench of the whole clamp at tt, then prints the table of figures against limits |
| `make check` | builds everything from source, runs the script tests, then `signoff run` on each configuration in signoff/ and `make corners` |
| `make hbm CORNER=ss TEMP=125` | one bench at one corner; CORNER is a corner name (tt, ss_hot, ss_cold, ff_hot) or a process (tt, ss, ff) with TEMP |
| `make corners` | the unpowered benches (hbm, vftlp, tlp, powerup) at each corner alone, see below |

The benches are hbm, vftlp, tlp, powerup, dist_pos, dist_neg, standby, detector and function, plus unit_dc for the array sizing. CI runs `.ci/run`, which calls `make check` and prints signoff/pending.

## Sign-off status

`signoff run signoff/fatfet_clamp.toml` ends in SIGNOFF OPEN. Everything that is not met or not built stands in signoff/pending with its reason. The largest open parts are the real-number model, the layout of the array, trigger and gate driver, and the datasheet.

signoff will not judge a row at corners that set vdd when the bench deck never uses {vdd}, unless the row's reason says that the circuit has no such supply there. The ESD decks run unpowered and the power-up ramp ends at 1.32 V at every corner, as the specification sets, and the locked rows have no reason. Those five rows (hbm_peak, vftlp_peak, tlp_mean, powerup_peak and powerup_settle) are therefore listed as tool rows, and `make corners` stands in for them. It runs `signoff sim` on each of the four benches at one corner at a time, where signoff judges the rows, and fails on any miss. Note that signoff sim also applies the stretch row hbm_peak_typ at every corner there.

On 8 cores the whole `signoff run` took about 17 s and `.ci/run` as a whole 27 s, in a run of `.ci/run` on a clean clone of revision 1505fcc with an empty HOME. CI aims at 30 minutes, so there is room for the extracted benches and the model.
