# fatfet-clamp layout

The drawn blocks are built by short Magic Tcl scripts in layout/, one a block, which place the kit's device generators and draw the wiring around them. `make layout` runs every script in batch and writes build/gds/BLOCK.gds. Each drawn block is signed off on its own by `signoff run signoff/BLOCK.toml` (kind analog: DRC in the kit's KLayout deck, LVS by Magic and netgen against the xschem netlist, capacitance extraction and the block's own testbench on the extracted netlist).

![drawn blocks](layout.png)

The picture is drawn from the GDS by `make layout-png` (scripts/layout_png.py).

| Block | Size (um) | Area (CELL.area_um2) |
|---|---|---|
| fc_bigfet_array | 67.4 x 41.2 | 2777.7 um2 |
| fc_trigger | 47.7 x 38.2 | 1822.1 um2 |
| fc_gate_driver | 67.3 x 103.8 | 6986.8 um2 |

The areas are printed by the sign-off runs of the three block configurations. The detector and the release stage are not drawn.

## BigFET array (fc_bigfet_array)

The array is drawn by layout/fc_bigfet_array.tcl. It places 40 units of its Magic subcell fc_bigfet_unit in 5 rows of 8. The unit count and the number of columns are the first two lines of the script, and a partly filled last row is allowed. A change of the count also needs the same count in cells/fc_bigfet_array.sch, or LVS fails.

| Port | Layer at the cell edge | Width | Side |
|---|---|---|---|
| VDD | Metal5 and TopMetal1 | 67.4 um | top |
| VSS | Metal5 and TopMetal1 | 67.4 um | bottom |
| GATE | Metal2 | 1.0 um | left |

The cell is 67.4 x 41.2 um.

### Unit

The unit is one sg13_lv_nmos of 12 fingers of 5 um at L 0.13 um, drawn by `magic::gencell sg13g2::sg13_lv_nmos` with its own ptap ring (guard 1) and the gates joined on Metal1 and Metal2 at both ends (conn_gates 1). The generator puts a Metal1 and a Metal2 strip with Via1 on each of the 13 source and drain contacts, at a pitch of 0.51 um. The drains are the seven even strips and the sources the six odd ones.

Units are placed at a pitch of 7.14 x 6.18 um, so the 0.3 um rings of neighbouring units lie on each other and every unit is surrounded by VSS taps. Odd rows are flipped, which puts the straps of one net of two neighbouring rows next to each other.

### Straps and rails

Each unit carries two Metal3 straps of 6.4 x 2.48 um over its own fingers: the drain strap over one half of the fingers and the source strap over the other half. Via2 cuts join each strap to the Metal2 strips of its own net only.

| Layer | Shape | Net |
|---|---|---|
| Metal1, Metal2 | one strip a source or drain contact (generator) | drain or source |
| Metal3 | two straps a unit | drain or source |
| Metal4 | horizontal bands across the array, one between two rows of units | VSS and VDD in turn |
| Metal5 | vertical fingers 6.9 um wide, one a column | VDD on even columns, VSS on odd ones |
| TopMetal1 | vertical fingers 5.26 um wide over the Metal5 fingers | as Metal5 |
| Metal5 and TopMetal1 | rails 5.3 um high along the top (VDD) and bottom (VSS) edges | VDD, VSS |

Each strap reaches its Metal4 band through a Via3 array of its own, and no other path joins a unit's source to VSS. Via4 arrays join a band to every finger of its net, and TopVia1 joins the TopMetal1 fingers and rails to the Metal5 below them along their whole length. No piece of metal is wider than 30 um, so the rails need no slits (Slt.c).

The gate lines of the units are joined on Metal2 along each row, and a Metal2 spine on the left joins the rows to the GATE pin.

### Guard rings

A ptap ring 1.8 um wide runs around the whole array on VSS. It overlaps the outer rings of the units and is joined to them by short Metal1 links, because a wide Metal1 ring drawn onto the unit rings breaks M1.e against the gate lines. It reaches the VSS rail through a Via1 to Via4 stack of its own along the bottom side. An ntap ring in a 2 um NWell ring lies 1 um outside it on VDD and reaches the VDD rail through its own stack along the top side. The ntap ring separates the array from the blocks beside it.

### Via arrays and current

The process specification gives current limits for DC only (Maximum Current Densities, 11 years at 105 C): 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1, 0.3 mA a contact, 0.4 mA a cut of Via1 to Via4 and 1.4 mA a TopVia1 cut. The arrays are counted against these figures for the HBM peak of 1.33 A, which is 33 mA a unit. The counts below are taken from build/gds/fc_bigfet_array.gds.

| Cut | Drain (VDD) | Source (VSS) | Current at the DC limit, a unit |
|---|---|---|---|
| Cont | 98 a unit | 84 a unit | 25 mA (source) |
| Via1 | 77 a unit | 66 a unit | 26 mA (source) |
| Via2 | 35 a unit | 30 a unit | 12 mA (source) |
| Via3 | 65 a unit | 65 a unit | 26 mA |
| Via4 | 1624 | 1624 | 16 mA |
| TopVia1 | 660 in the fingers, 395 in the rail | as VDD | 23 mA |

Contacts, Via1 and Via2 sit on 0.2 um strips at the generator's finger pitch, and Via2 can only use the half of each strip that lies under the strap of its net. No arrangement of this unit can carry the 33 mA peak at the DC figures, and the kit gives no figure for a pulse. The HBM current falls with a time constant of 150 ns, so the DC figures are far from the failure current of the cuts, but no kit figure covers that margin.

### Strap and rail resistance

Extraction gives capacitance only, so the resistance of the array's own wiring is computed by hand from the drawn layout (build/gds/fc_bigfet_array.gds from `make layout`): the squares of each strap and rail and the cut counts above, with the typical sheet and cut resistances of the process specification (Resistances, Line Width Deltas, Temperature Coefficients; Contact & Via Resistances). Current along the finger strips and along the Metal5 and TopMetal1 fingers is weighted by where it enters, and the Metal4 bands are an estimate for the units that lie under a finger of the other net. The specification gives no temperature coefficient for contacts and vias, and they are taken with the metals' 3500 ppm/K. Metal1 is 110 mOhm/sq (3400 ppm/K), Metal2 to Metal5 are 88 mOhm/sq (3500 ppm/K) and TopMetal1 is 18 mOhm/sq (3700 ppm/K). A contact is 17 Ohm, Via1 to Via4 are 9 Ohm and TopVia1 is 2.2 Ohm.

| Element | VDD side, 25 C | VSS side, 25 C | VDD side, 125 C | VSS side, 125 C |
|---|---|---|---|---|
| Cont | 4.3 | 5.1 | 5.9 | 6.8 |
| Via1 | 2.9 | 3.4 | 3.9 | 4.6 |
| Metal1 and Metal2 strips with Via2 | 6.7 | 7.9 | 9.1 | 10.6 |
| Via3 | 3.5 | 3.5 | 4.7 | 4.7 |
| Metal4 bands | 0.5 | 0.5 | 0.7 | 0.7 |
| Via4 | 5.5 | 5.5 | 7.5 | 7.5 |
| Metal5 and TopMetal1 fingers | 7.0 | 7.0 | 9.5 | 9.5 |
| TopVia1 | 3.3 | 3.3 | 4.5 | 4.5 |
| Rail to the cell edge | 1.2 | 1.2 | 1.6 | 1.6 |
| Sum (mOhm) | 35.0 | 37.3 | 47.4 | 50.5 |

From the VDD edge through the drains and sources to the VSS edge the array's wiring is 72 mOhm at 25 C and 98 mOhm at 125 C, which drops 96 mV and 130 mV at 1.33 A. With every cut at the specification's maximum resistance it is 127 mOhm at 25 C and 172 mOhm at 125 C (0.23 V). Contacts and vias carry about three quarters of it. The top level spice/fatfet_clamp.spice carries the two typical sums as resistors, 35 mOhm between the VDD pin and the array and 37 mOhm between the array and the VSS pin, with 3500 ppm/K, and its comments show the sums. Every bench of the whole clamp therefore sees them on top of the extracted capacitance. The array's own testbench array_iv below runs the extraction alone, without them.

### Sign-off figures

The figures below are from `signoff run signoff/fc_bigfet_array.toml`, which ended in SIGNOFF PASS in 16 to 21 s over three runs on 8 shared cores. The testbench benches/array_iv.sp forces 1.33 A into VDD from a current source with 10 kOhm across it, with GATE on VDD, and simulates the extracted netlist (capacitance only).

| Check or row | Result | Limit |
|---|---|---|
| DRC (kit KLayout deck, main and extra rules) | 0 errors | 0 |
| LVS | 40 devices and 3 ports match | match |
| Area (fc_bigfet_array.area_um2) | 2778 um2 | reported |
| Wiring capacitance (fc_bigfet_array.wiring_fF) | 1439 fF (VDD to VSS 1071 fF, GATE to VSS 275 fF, GATE to VDD 93 fF) | reported |
| array_clamp at tt | 1.299 V | at most 2.25 V |
| array_clamp at ss_hot | 1.531 V | at most 2.25 V |
| array_clamp at ss_cold | 1.381 V | at most 2.25 V |
| array_clamp at ff_hot | 1.265 V | at most 2.25 V |
| Fault array_missing_source_via | caught by LVS | caught |

At ss_hot the extracted array holds 1.531 V, and the wiring above adds 0.13 V at 125 C (0.23 V with every cut at its maximum). The planted fault (tests/faults/array_missing_source_via.patch) leaves out the Via3 array of one unit's source strap. LVS then finds that unit's source on a net of its own, joined to VSS only through the substrate.

## Trigger (fc_trigger)

The trigger is drawn by layout/fc_trigger.tcl. The PMOS (eight fingers of 6/0.13 um) sits in its own NWell inside a full ntap ring on VDD, apart from the array, so no array drain faces its well. A ptap ring surrounds the well. The 37 x 37 um cap_cmim lies to the right of the PMOS, with its top plate on GATE and its bottom plate on VDD. The kit's generator stops at 30 um a side unless its limits are raised, and the device stays far below the largest MIM that the process allows (MIM.g).

| Port | Layer at the cell edge | Edge |
|---|---|---|
| VDD | Metal5 rail, 3.0 um high, across the full width | top |
| DET | Metal2 | left |
| GATE | TopMetal1 strap, 5.94 um wide | right |

The Metal3 over the PMOS is split at its centre line. The sources rise to the VDD half, which also picks up the ntap ring and reaches the rail through 65 Via3 and 65 Via4 cuts. The drains fall to the GATE half, which rises through 108 Via3 and 108 Via4 cuts and 24 TopVia1 cuts to a TopMetal1 strap that crosses onto the capacitor's top plate and runs on to the GATE pin. In a copy of the tt deck of the trigger_edge run below, on the same extracted netlists with a 0 V source in series with the array's gate, the GATE current peaks at 8.6 mA, 83 ps into the edge.

The trigger has no VSS pin, so its ptap ring is tied only when the macro is assembled. Until then the block's extraction sees the ring as the substrate, which the sign-off run ties to ground.

| Check or row | Result | Limit |
|---|---|---|
| DRC (kit KLayout deck, main and extra rules) | 0 errors | 0 |
| LVS | 2 devices and 3 ports match | match |
| Area (fc_trigger.area_um2) | 1822 um2 (47.7 x 38.2 um) | reported |
| Wiring capacitance (fc_trigger.wiring_fF) | 51.8 fF | reported |
| trigger_lag at tt, ss_hot, ss_cold, ff_hot | 0.0072, 0.0113, 0.0076, 0.0066 V | at most 0.3 V |

The figures are from `signoff run signoff/fc_trigger.toml`, which ended in SIGNOFF PASS, on the extracted trigger with the array's own extraction as the GATE load.

## Gate driver (fc_gate_driver)

The driver is drawn by layout/fc_gate_driver.tcl. Its NMOS row (a dummy, the keeper's M3, M8, M9 and M11, then M13, M16, M20, M19, the kick's M25, M21, the timer's M23, the pull-down M1 and a dummy) sits in a ptap ring on VSS. The PMOS row (a dummy, the keeper's M2, M4, M5 and M10, then M12, M14, M17, M18, the timer's M22 and M24 and a dummy) sits in an ntap ring round its NWell on VDD. Every device of a row is drawn in the same orientation, and the keeper's devices stand side by side with a dummy at the row's end.

The cell is as tall as M15 (0.15/100 um), which stands upright right of the Metal4 spines in a ptap ring of its own, with its HOLD end at the top edge and its gate contact on the left. The timer's twenty R3 bars stand right of M15, and C4 covers both. Below the NMOS row the rhigh resistors R23, R2 and R1 stand side by side in a ptap ring whose top side is the bottom side of the NMOS ring, and C3 and C2 hang from a VSS band on the left. C1 and C5 sit at the top right, C1 with its bottom plate in the VDD rail.

| Port | Layer at the cell edge | Edge |
|---|---|---|
| VDD | Metal5 rail, 3.0 um high, across the full width | top |
| DET | Metal3 | left |
| GATE | Metal3 | left |
| RELB | Metal3 | left |
| VSS | Metal5 rail, 3.0 um high, across the full width | bottom |

The cell is 67.3 x 103.8 um (6986.8 um2 in the sign-off run below), 0.1 um narrower than the array, so the two can be stacked in the macro. M15's channel sets the height, and C4 sets the width: it reaches 3.4 um past the rings on the right, because the TopMetal1 tabs of HOLD and SENSE at the spines bar it on the left.

### Wiring

The wiring between devices runs on Metal3 tracks in three channels: below the NMOS row for its drains and sources, between the rows for the gates, and above the PMOS row for its drains and sources. Each terminal reaches its track on a Metal2 stub, and rail terminals reach their ring on Metal1. TIMERB shares the bottom track of SET and the top track of PDA. Those two nets have no spine and end left of the timer devices, so neither channel needs another track. KICK takes the lowest track between the rows, because the PMOS dummy at the end of its row stands right over M25 and its gate stub reaches down to the ntap ring.

Nets that appear in more than one channel or reach a resistor or a capacitor (GATE, KB, KBN, TIMER, ARM, PD, HOLD, SENSE, TIMERB and KICK) are joined by Metal4 spines right of the rings. The spines take the top ends of R1, R2 and R23 on Metal3 lines, and some tracks run on past their spine: the KBN track to the top of R3's first bar, the TIMER track to its last, a HOLD line above the top tracks to the drain of M15 and a KICK line above C4 to C5. The top plates of C1, C2, C3 and C4 reach their spines on TopMetal1 tabs. The gate contact of M15 reaches the VDD rail through a via stack at its top end, and R2's VDD end reaches that gate contact on Metal3.

The NMOS ring reaches a Metal5 VSS band under it, which runs from the left edge onto C4's bottom plate and so joins the VSS rail. Each ring reaches its rail or the band through a Via1 to Via4 stack along one side, with 63 cuts a level on the NMOS ring, 44 on the ntap ring, and 7, 51 and 20 on the bottom sides of the rings of M15, R3 and the rhigh resistors (counted in build/gds/fc_gate_driver.gds from `make layout`). KB, KBN, SET, ARM, PD, PDA, HOLD, SENSE, TIMER, TIMERB and KICK carry internal labels, so the extracted nets keep their names for testbench probes such as v(xdut.xdrv.kb) or v(xdriver.timer).

### Keeper timer (R3 and C4)

R3 is 1750 um of rppd at a width of 0.5 um, drawn as twenty straight bars of 87.5 um. The bars stand at a pitch of 0.98 um and are joined in series on Metal1 at alternate ends, so both free ends are at the top. The first bar's top contact lies on the KBN track, and the last one's rises to the TIMER track on a Metal2 stub. The bars share a ptap ring whose left side is the right side of the ring of M15. The kit's generator can also draw a bent rppd, but Magic extracts it as one device with both terminals on one net, so it is not used.

The schematic carries the same twenty devices, R3 to R22, each 0.5 x 87.5 um, in series from KBN through the nodes CHAIN1 to CHAIN19 to TIMER. LVS therefore matches them one for one, and a schematic simulation sees the same 40 bar ends as the extraction.

C4 is an 88 x 25.4 um cap_cmim. It is drawn 25.4 um wide and 88 um tall over the bars and M15, because 88 um does not fit in the array's width. The schematic gives it w 88 um and l 25.4 um, and the extraction reads w 25.4 um and l 88 um. LVS compares a MIM by its area and perimeter, which agree. Its bottom plate is part of the VSS rail.

Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD, so the layout rule of the Makefile runs scripts/rppd_extblock.py on the GDS after Magic. It draws EXTBlock over each rppd and rhigh body (its GatPoly and PolyRes grown by 0.18 um) and nSD over each rhigh. Between bars that stand side by side, as in R3, the grown EXTBlock would leave gaps narrower than 0.31 um (EXTB.b), so the script fills them and the bars share one EXTBlock. The nSD is grown by 0.23 um and clipped to the resistor cell's own pSD, because pSD and nSD must share every edge at the resistor (Rhi.b). A cell with a guard ring of its own has pSD over the ring, and its nSD ends 0.23 um from the poly. R1, R2 and R23 have no guard ring of their own, so their pSD and nSD both end 0.18 um from the poly.

### Kick (C5, M25 and R23)

C5 is an 8 x 8 um cap_cmim from VDD to KICK. The kit's cap_cmim takes its top plate as the first terminal, and the schematic names VDD first, so the top plate is on VDD and the bottom plate, the one nearer the substrate, is on KICK. C5 therefore stands on a Metal5 island of its own above C4, 1.8 um clear of C4's plate and away from the VSS band. Its top plate rises onto the VDD rail on TopMetal1 through 14 TopVia1 cuts, and KICK reaches its bottom plate on a Metal3 line above C4 and a Metal4 riser.

M25 (2/0.13 um) stands in the NMOS row next to M19, with the two PD contacts facing each other, so PD gains only the drain of M25 and its stub to the PD track. In the extraction PD carries 25.7 fF of wiring capacitance, against 24.1 fF on the driver of revision 5d410ce without the kick (`signoff extract signoff/fc_gate_driver.toml fc_gate_driver`).

R23 is one rhigh of 0.5 x 150 um, folded into two legs of 74.76 um that are joined at the bottom, with both end contacts at the top. It is drawn by hand in a cell of its own with the generator's end geometry, because Magic extracts the generator's snake as one device with both ends on one net. Magic reads the length of a bent resistor as the body's area over its width, which gives 150 um, and LVS matches it to the schematic's single device. The cell's name starts with rhigh, so scripts/rppd_extblock.py adds its EXTBlock and nSD. R23 stands 3 um off R2, which keeps KICK's coupling to SENSE near 1 fF.

KICK carries 12.2 fF of wiring capacitance, of which 4.8 fF is to VSS, 2.3 fF to VDD and 1.1 fF to SENSE, against about 0.1 pF in C5.

### Sign-off figures

The testbench benches/driver_hold.sp holds VDD at 1.0 V, sets GATE through a bench switch from 100 to 200 ns, lets it go and reads VDD - GATE at 1.1 us (driver_hold). DET charges from 0 V through 200 kOhm and 2.5 pF of bench elements, as the detector node would. It reads 0.32 V at the end of the set, below an NMOS threshold, so the set path is armed, and 0.88 V at the check, so only the latch holds GATE there. At 1.2 us RELB is pulled down through 30 kOhm, and GATE is read 0.3 us later (driver_clear), before the keeper's own timer would let go.

| Check or row | Result | Limit |
|---|---|---|
| DRC (kit KLayout deck, main and extra rules) | 0 errors | 0 |
| LVS | 51 devices and 5 ports match | match |
| Area (fc_gate_driver.area_um2) | 6986.8 um2 (67.3 x 103.8 um) | reported |
| Wiring capacitance (fc_gate_driver.wiring_fF) | 447.1 fF (233 fF on the bodies of the R3 bars, R1, R2 and R23) | reported |
| driver_hold at tt, ss_hot, ss_cold, ff_hot | 0.010, 0.022, 0.007, 0.010 V | at most 0.1 V |
| driver_clear at tt, ss_hot, ss_cold, ff_hot | 0.14, 0.37, 0.02, 3.3 uV | at most 0.1 V |
| Fault driver_clear_disabled | caught by driver_clear, 0.974 to 0.988 V | caught |

The figures are from `signoff run signoff/fc_gate_driver.toml` on revision bb56164, which ended in SIGNOFF PASS, and the area from the same run on the working tree of revision 5823572 with C4 widened to 25.4 um, which also ended in SIGNOFF PASS, on the extracted driver with the array's own extraction as the GATE load. Magic extracts the body of each R3 bar and of R1, R2 and R23 as a floating net of its own, which the run ties off through 1e15 Ohm. These nets hold 233 fF of the wiring capacitance, 188 fF of it to VSS, and couple to the driver's nets by less than 1 fF each. On the driver of revision 59f3cf6, before the kick and the fold, a copy of the tt deck of its own sign-off run with RELB held at the rail until 8 us let GATE fall through 0.6 V at 2.01 us by the keeper's own timer, with TIMER at 0.49 V. The same deck on the schematic netlist of the driver gave 1.96 us.

## Planted layout faults

tests/faults/array_missing_source_via.patch leaves out the Via3 array of one array unit's source strap and must fail LVS of fc_bigfet_array. tests/faults/driver_clear_disabled.patch ties the clear PMOS's gate to VDD in both the driver's schematic and its layout script, so LVS still matches and the fault must fail the driver's own driver_clear row, where only the clear can let the set keeper go before its timer does.
