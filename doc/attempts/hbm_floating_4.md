# Floating-rail zap, attempt 4: level sensor on a diode reference

Circuit: a block that pulls GATE toward VDD through a 2/0.13 um PMOS whenever VDD stands above a fixed level. It keeps no memory of the rail, so a wake, which never exceeds 1.32 V, cannot turn it on, while a zap on a floating rail is held near the level. The level must lie at or above 1.45 V at ff_hot and at or below 1.9 V at ss_cold with mismatch, and the block may put at most 0.3 uA into GATE at 1.32 V and ff_hot (Design review, the finding on the level sensor). Two references were tried at block level, as scratch subcircuits that are not committed: diode voltages against a resistor ratio with a comparator, and a MOS threshold against a resistor divider. The first was then joined to the whole clamp with the gate driver that turns its pull-down off on fast edges (fatfet-clamp design, section Operation), and failed there.

## Diode reference

The sensor (fc_level_sense, ports VDD, GATE and VSS, no enable) is a bandgap comparator fed from the supply. R1 and R2 divide VDD onto X. From X, R3 feeds one p+/NWell diode at A, and R4 and R5 in series feed 24 such diodes, with B between R4 and R5. The branches carry equal currents where V(A) = V(B), at a PTAT current of VT ln 24 / R5, and the supply there is a diode voltage plus a PTAT term, both scaled by 1 + R1/R2. R1 and R2 were set for zero drift between -40 and 125 C at tt. Only resistor ratios and the diodes set the level. A PMOS pair compares A with B, and its output O drives a common-source NMOS whose drain P is the gate of the output PMOS.

| Device | Size | Reason |
|---|---|---|
| R1, rhigh, VDD to X | w 0.5 um, l 676.5 um (2.2 MOhm at tt) | with R2, sets the level and cancels its drift at tt |
| R2, rhigh, X to VSS | w 0.5 um, l 1537.5 um (5.0 MOhm) | scales the diode voltage by 1 + R1/R2, near 1.4 |
| R3, R4, rhigh | w 0.5 um, l 307.5 um (1.0 MOhm) | equal, so the branch currents are equal at balance |
| R5, rhigh, B to C | w 0.5 um, l 251.2 um (0.82 MOhm) | balance current of about 100 nA at tt |
| D1 (A), D2 (C), dpantenna | 3 x 3 um, 1 and 24 units | units of one size keep the ratio with their perimeter terms, and ln 24 steepens the balance |
| M1, PMOS tail, gate on VSS | 0.15 / 40 um | 80 nA at 1.2 V and tt, 260 nA near the trip |
| M2, M3, PMOS pair on A and B, body on S | 4 / 4 um | offset |
| M4, M5, NMOS mirror, M5 diode-connected on the B side | 2 / 8 um | offset, and with the diode on the B side O is low below the trip, which keeps M6 off |
| C1, cap_cmim, O to VSS | 6 x 6 um (53 fF) | below about 1 V at ss_cold the pair carries no current and the drain junction of M2 lifts O; without C1, GATE followed VDD near 0.9 V on the slow sweep |
| M6, NMOS, P to VSS, gate on O | 0.5 / 2 um | overpowers M7 once O rises, leaks little with O low at ff_hot |
| M7, PMOS, VDD to P, gate on VSS | 0.15 / 5 um | holds P at VDD from low supplies, conducts only above the trip |
| M8, PMOS, VDD to GATE, gate on P | 2 / 0.13 um | drives GATE above the trip |

Three benches ran the block alone. The sweep bench ramps VDD from 0 to 2.5 V in 250 us and back, with GATE on the 30 kOhm bleed of the gate driver (rppd, w 0.5 um, l 58 um). The trip is the supply where GATE rises through 0.3 V (10 uA into the bleed), and the release the supply where it falls through it. The supply bench ramps VDD to the corner's supply in 2 us with GATE held at 0 V and averages the GATE and supply currents from 40 to 50 us. The zap bench steps VDD from the corner's supply to 1.8 V in 10 ns and ramps it at 1 V/us to 2.7 V, as the floating rail climbs, and gives the delay until GATE reaches 0.3 V. The crossings run their supply bench at 1.32 V.

Figures, schematic of the block alone, from `signoff sim CONFIG sweep supply zap --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,ff_hot_bcs,ss_hot_wcs,ss_cold_bcs,tt_cold,tt_hot --samples 0 -j 2`, where CONFIG is a scratch configuration of kind analog with the four corners of the limits file and six crossings, on the tree of revision 7020484 with the sensor as a scratch subcircuit:

| Corner | Process, temperature, passives | Trip (V) | Release (V) | GATE current (uA) | Supply current (uA) | Zap delay (ns) |
|---|---|---|---|---|---|---|
| tt | tt, 25 C, typ | 1.664 | 1.637 | 0.00007 | 0.318 | 370 |
| ss_hot | ss, 125 C, bcs | 1.711 | 1.682 | 0.0008 | 0.481 | 388 |
| ss_cold | ss, -40 C, wcs | 1.667 | 1.636 | 0.0000003 | 0.126 | 436 |
| ff_hot | ff, 125 C, wcs | 1.654 | 1.625 | 0.039 | 0.568 | 328 |
| ff_cold | ff, -40 C, wcs | 1.651 | 1.624 | 0.00004 | 0.289 | 366 |
| ff_hot_bcs | ff, 125 C, bcs | 1.709 | 1.685 | 0.038 | 0.778 | 303 |
| ss_hot_wcs | ss, 125 C, wcs | 1.655 | 1.618 | 0.001 | 0.453 | 429 |
| ss_cold_bcs | ss, -40 C, bcs | 1.692 | 1.667 | 0.0000006 | 0.351 | 353 |
| tt_cold | tt, -40 C, typ | 1.670 | 1.644 | 0.000003 | 0.308 | 359 |
| tt_hot | tt, 125 C, typ | 1.670 | 1.640 | 0.006 | 0.568 | 359 |

Figures with mismatch, 16 fixed-seed samples at each corner, from `signoff sim CONFIG sweep supply --corner ff_hot,ss_cold --samples 16 -j 2` on the same tree:

| Corner | Trip (V) | Trip sigma (mV) | Release (V) | GATE current (uA) | GATE on the bleed at 1.32 V (mV) |
|---|---|---|---|---|---|
| ff_hot | 1.619 to 1.708 | 26.2 | 1.590 to 1.681 | 0.030 to 0.046 | 0.99 to 1.54 |
| ss_cold | 1.629 to 1.724 | 27.9 | 1.595 to 1.696 | 0.0000003 | 0.0004 |

The trip moves by 60 mV over all ten corners, and mismatch adds a sigma of 26 to 28 mV. The mismatch is the comparator's offset, about 1.9 mV at the input, because V(A) - V(B) changes by only 70 mV per volt of supply near the balance (DC sweep of the same subcircuit at tt, ff_hot and ss_cold). The lowest sample at ff_hot is 169 mV above 1.45 V and the highest at ss_cold 176 mV below 1.9 V, more than six sigma each. The kit gives the p+/NWell diode one model at every corner and no mismatch, so the diodes add nothing above. By the design equations, a 10% change of the diodes' saturation current moves the trip by about 3.5 mV, and a 1% error of the 24:1 ratio by about 2 mV.

Below the trip GATE stays low. Between 0.6 and 1.32 V on the slow sweep GATE rises at most 1.54 mV on the bleed (51 nA, ff_hot with mismatch). Below 0.6 V, before the comparator is biased, it reaches 14 mV at ff_hot (19 mV with mismatch). The 2 us power-up puts a peak of at most 0.74 uA into GATE held at 0 V (ff_hot with mismatch), against 0.046 uA once settled. The release sits 24 to 37 mV under the trip, with no hysteresis designed in.

## Threshold against a resistor divider

The second sensor divides VDD onto the gate of a 0.15/2 um NMOS, whose drain carries a 0.15/5 um PMOS pull-up with its gate on VSS and drives the same 2/0.13 um output PMOS. The upper resistor is 78% rppd (w 0.5 um, l 5464.8 um) and 22% rhigh (l 243.5 um), against rhigh below (l 567.3 um), because the mix of the two temperature coefficients cancels the drift of the switching threshold at tt. Figures, schematic, from the same two commands with a second scratch configuration holding this subcircuit, on the same tree:

| Corner | Trip (V) | Release (V) | GATE current (uA) | Supply current (uA) |
|---|---|---|---|---|
| tt | 1.660 | 1.644 | 0.017 | 0.79 |
| ss_hot | none up to 2.5 V | none | 0.002 | 0.37 |
| ss_cold | 1.900 | 1.880 | 0.0000004 | 0.33 |
| ff_hot | 0.463 | 0.459 | 82.3 | 83.6 |
| ff_cold | 1.156 | 1.131 | 117 | 119 |
| ff_hot_bcs | 1.331 | 1.320 | 12.5 | 13.6 |
| ss_hot_wcs | 1.965 | 1.950 | 0.045 | 0.67 |
| ss_cold_bcs | 2.317 | 2.306 | 0.0000008 | 0.53 |
| tt_cold | 1.663 | 1.647 | 0.006 | 1.19 |
| tt_hot | 1.650 | 1.636 | 1.38 | 2.23 |

With mismatch the trip ran from 0.450 to 0.493 V at ff_hot and from 1.865 to 1.952 V at ss_cold (sigma 26 mV). At -40 C the process alone moves the trip from 1.16 V (ff) to 1.90 V (ss), and at ss_cold the passives move it from 1.90 V (wcs) to 2.32 V (bcs). At ff_hot the NMOS carries the pull-up's current with almost no gate voltage, so the sensor is on from 0.46 V. The switching threshold moves with the process far more than the window allows, which is about 13% either side of 1.675 V.

The zero-temperature-coefficient point of the kit's transistors is closer. DC sweeps of a 1/1 um device at -40 and 125 C, with the kit's mos_tt, mos_ff and mos_ss libraries, put it at 0.455, 0.505 and 0.555 V of gate voltage for the NMOS (ff, tt, ss) and at 0.64, 0.68 and 0.71 V for the PMOS, at 4.6 to 10.6 uA per square. The PMOS spread of about 5% would fit the window by itself, but only with a bias current at that point that holds over process and temperature, which needs a reference of its own. No such sensor was built.

## Whole clamp

The diode-reference sensor was added to the top level as a sixth leaf cell between VDD, GATE and VSS, with every cell as its schematic and the gate driver of the present schematics (the 80 kOhm rhigh bleed, the pull-down turned off by the edge sense). A scratch deck with the network of the hbm_floating bench (a supply that only sources, through 5 nH, 1 nF on the rail, 2 kV HBM) ramped the rail to vdd in 2 us and zapped it at 40 us, or at 3 us before the release. The figures are the peak within 2 us of the zap and the rail 2 us after it, with the same clamp without the sensor beside them (schematic, `signoff sim` at each corner on the working tree of revision 7020484 with the new trigger and driver).

| Corner, moment | Peak with sensor (V) | Rail 2 us after (V) | Without sensor: peak, rail (V) |
|---|---|---|---|
| tt, 40 us | 2.31 | 1.25 | 2.32, 2.14 |
| tt, 3 us | 2.24 | 1.45 | 2.24, 2.13 |
| ss_hot, 40 us | 2.27 | 1.14 | 2.28, 2.14 |
| ss_cold, 40 us | 2.32 | 0.86, clamp held on | 2.32, 2.08 |
| ff_hot, 40 us | 2.23 | 1.39 | 2.23, 1.40 |

The sensor fires about 1 us after the zap with the rail near 1.96 V, which the edge hold of the driver has already kept below 2.4 V, so it does not move the peak. It then lets go too slowly. At tt the rail falls through the trip and on to 0.87 V within 1 us before the supply lifts it back, so a sleeping domain would be left well below its supply. At ss_cold the rail falls to 0.92 V, the comparator is no longer biased there, C1 holds O at 0.5 to 0.6 V, and M6 keeps P low, so the output PMOS holds GATE at VDD. The clamp then stays on and draws 0.22 A from the supply at 0.86 V, a latch that no chip may see. A sensor for this clamp would need a release faster than the array drains 1 nF (about 200 ns from 2 V) and a defined off state below its operating supply, and it would still cost the current and area below. It was not kept.

## Outcome

The diode-reference sensor meets the window at every corner and crossing and over 16 mismatch samples at ff_hot and ss_cold. Its trip is 1.62 to 1.72 V, its release at least 1.59 V, it puts at most 0.046 uA into GATE at 1.32 V and ff_hot, and it draws 0.32 uA at 1.2 V and 25 C. The threshold reference misses the window at ff_hot, ss_hot and every fast or slow crossing, and with mismatch at ss_cold.

At block level the route fits the window. In the whole clamp the sensor brings the floating rail under the 2.0 V recovery row at tt, ss_hot and ff_hot, but it undershoots to below 0.9 V and at ss_cold it latches the clamp on, so it fails. The recovery row stays unmet by this route. The peak row is met without the sensor by the driver's edge hold (hbm_floating_peak, fatfet-clamp design, section Results).

The cost is about 0.32 uA of standby current at tt (the clamp draws 0.10 uA against the 2 uA row, fatfet-clamp design, section Results), 0.57 uA at 1.32 V and ff_hot, and 3,080 um of 0.5 um rhigh with 25 diodes. Nothing was drawn. At a strip pitch of 0.68 um (0.5 um width and the 0.18 um GatPoly space) the resistors take about 2,100 um2, and the whole sensor about 3,000 um2, some 20% of the macro. Halving the resistor area doubles the current of the core.
