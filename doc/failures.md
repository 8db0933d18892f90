# Design failures

Each entry is a failure met while the clamp was designed, with its cause and fix.

## Array leakage at L 0.15 um

At the first-cut length of 0.15 um the 40-unit array leaked 56.9 uA at ff_hot and 1.32 V with GATE at 20 mV, above its 50 uA budget. In this kit the NMOS threshold falls with channel length, so a longer channel leaks more. The length was moved to 0.13 um, which leaks 38.3 uA in the same case and drives more.

## Release resistor 10% high

The rhigh length was first set from the typical sheet resistance (676 um for 2 MOhm) and simulated at 2.2 MOhm, because the model takes a further 0.04 um off the drawn width. The length is now 615 um, set from simulation.

## RELB too slow on a 1.8 ns edge

With the long-channel PMOS stack alone, RELB lagged VDD by 1.1 to 1.3 V on a 1.8 ns edge, because a stack with L of 1 um or more barely conducts in the 0.65 ns between 0.5 V and 1.45 V. A 0.18 pF cap_cmim from RELB to VDD now carries RELB up with the edge, and the stack closes the rest (0.21 V worst, at ss_hot).

## Wider Schmitt output stage made the lag worse

Widening the output PMOS to 4 um raised the RELB lag to 0.5 V even with the coupling capacitor, because its channel capacitance to POR, which the release capacitor holds still, loads RELB. The output pair was narrowed (0.5 um PMOS, 0.3 um NMOS) and the feedback devices made narrow and short.

## Detector draft with a floating resistor body

The first detector schematic had its ports in the order VDD VSS DET and the rppd body on sub!, which floats inside a subcircuit. The ports now read VDD DET VSS, as the top level instantiates them, and every resistor body in the project is on VSS.

## Detector time constant short

The 40 x 40 um capacitor gave 2.41 pF and a time constant of 0.47 us at tt with the trigger gate as load. At 41 x 41 um it is 0.50 us.

## Keeper could not hold GATE

With the first-cut 1/0.25 um feedback PMOS, GATE sat 0.13 to 0.20 V below VDD at 1.5 us of an unpowered 1 A event, worst at ss_hot, where the bcs bleed draws about 70 uA at 2 V and the feedback PMOS is about 3 kOhm at 125 C. At 4 um the block run held GATE within 57 mV at 2 V. In the whole clamp the VDD rail adds 40 mV at 1 A and 125 C, which left 6 mV of margin at ss_hot, so the device is now 6 um (77 mV including the rail). The wider device lets go at a lower VDD (0.31 to 0.56 V rather than the planned 0.6 V), which the function bench shows is harmless because the next power-up still starts with the latch cleared.

## Function bench checks that no clamp could pass

The planned check of VDD above 1.5 V at 1.5 us was meant to show that the stress reached the clamp. The array holds 1 A at 1.26 to 1.46 V, so the check counted an error for a clamp that works, and it would only pass with a weaker array. The bench now counts an error when the clamp current at 1.5 us is below 0.9 A. For the same reason the check of RELB while VDD is above 1.45 V never acted, so RELB is now also held within 0.3 V of VDD from 10 ns to 1.6 us of the stress.

## Comparisons in ngspice control blocks

`let above = v(vdd) > 1.45` wrote a file named 1.45, because ngspice reads > as output redirection in a control line. The benches use gt and lt.

## Rail discharge read as clamp current

The first check of current during the function bench's power-up took the absolute port current and read 0.25 to 0.47 A. That was the macro's own capacitance discharging into the supply source (still at 0 V) when its switch closed at 5 us. Clamp conduction is current into the VDD port, so the check takes the signed current (1.5 to 36 uA).

## Detector fault gave no figure

With the 2 MOhm detector fault the time constant is about 5 us, and the 4 us detector run ended before DET reached 63%, so the row had no value rather than a missed one. The run is now 12 us long, and the fault reads 5.3 us.

## Sizing deck read leakage at the wrong drain voltage

The first unit sizing deck set the drain with `alter vdrain $&vdd`. A .param is not visible in a control block, so the source kept its previous 2.05 V. The drain source is now `{vdd}` in the netlist and the leakage is read first after each reset.

## Keeper set by a fast power-up ramp

On the first clamp a 7 us ramp at ff_hot set the keeper (434 mA through the 1 Ohm supply until the release cleared it), and at the other corners a 1 us ramp did. DET lags VDD by about tau times dV/dt, and the 48 um trigger's subthreshold current at that lag outran the 30 kOhm bleed until GATE reached the keeper's trip. Narrowing the trigger alone was not enough, because at VDD near 0.3 V the keeper inverter sits in weak inversion and tipped into the set state from a few millivolts on GATE. Three changes fix it together. The trigger is 24/0.18 um. The keeper is skewed (2/0.13 um PMOS, 0.15/2 um NMOS), so it sets only with GATE close to VDD. A stack of two 2/0.13 um NMOS from GATE to VSS, gated by RELB and KB, sinks the lag current until the release, and it opens by itself once the keeper has set, so it never fights an ESD event. The standing pull-down stays weak, so the trigger still wins by more than 4 on a powered edge.

## Function bench drained the rail itself

The stress source fell to 0 V while its switch was still closed, so the bench pulled VDD to 0 V through 50 Ohm, and vdd_letgo read the charge flowing back from the detector and release capacitors (0.45 V at tt), not the keeper's let-go voltage. The switch now opens with the source still high, 1 nF of decoupling sits on VDD as a bench element, and the let-go voltage is VDD where GATE falls through 0.3 V.

## Release read as done after a stress

After the function bench's stress the clamp drains the rail within nanoseconds, while POR keeps its charge on the release capacitor. The next power-up then found RELB already low, so the keeper was cleared and the pull-down stack off through the whole ramp. A collapse detector now empties POR once VDD falls a threshold below it (M10 to M12 in the release). It was first referenced to DET. A rail that decays over microseconds drags DET with it, so POR kept 0.8 V through a 3 us sleep at tt and the release stayed low on the next wake. With the detector referenced to POR itself, the same sleep leaves POR at 0.26 V and the wake starts unreleased.

## Clear path never exercised

With the clear PMOS's gate tied to VDD the function bench still passed, because no bench set the keeper on a powered rail. The skewed keeper does not set on the bench's 1 A powered stress either, so that stress alone still cannot see the fault. The function bench therefore also puts the rail to sleep on its decoupling, zaps it with 2 kV HBM and wakes it. Without the clear, the keeper set by the zap stays set through the wake and the bench counts an error.

## Powered path against wake and supply recovery

A zap on a released rail that floats on its decoupling (a sleeping domain) left the rail above the array's 2.0 V minimum breakdown, because the trigger lets go once DET has followed VDD while the discharge still flows. Three circuits were tried, each a PMOS path from VDD to GATE enabled only after the release.
1. Two 4/0.13 um PMOS in series, gated by RELB and by the release's POR node. The floating rail returned to 2.00 to 2.12 V after 5 us at tt, ss_hot and ss_cold, and the settle current at ff_hot doubled to 53.7 uA, because POR comes close to VDD only some microseconds after the release (figures of the design review of the first clamp).
2. A rail memory MEM (rhigh 2 MOhm, 2.5 pF, reset to VDD until the release) and two 24/0.13 um PMOS gated by MEM and RELB. Every row was met, with the floating rail at 2.17 V peak and 1.84 V after 5 us, worst over the corners (schematic). A sleep and wake broke it. Through a 2 us wake after a 3 us sleep the path drew 264 mA at tt, because MEM had followed the rail down while the release still read done.
3. The same path with the collapse detector referenced to POR. Full sleeps were then clean at tt, ss_hot and ss_cold, but a rail that sags part of the way and comes back still drew 24 to 34 mA at tt and ss_hot and up to 410 mA at ff_hot through a 2 us wake, and 24 mA at ff_hot even when a 10 us wake lifted the rail by only 0.3 V. A path that must stay on for a microsecond after a zap needs a memory slower than that, and such a memory cannot tell a zap from a supply that recovers within a few microseconds.

The path was removed. A wake or a supply recovery is normal operation of a power-gated domain, while a zap on a floating, already released rail is not. The floating-rail rows stay open with their figures in the pending list.

## Extracted driver netlist had no KB node

The driver_hold testbench probes the keeper node, and the flat extraction named it after a position. KB is labelled on its Metal3 track in the layout, so the net keeps its name.

## Magic writes rppd without EXTBlock

Without EXTBlock (111/0) the kit's DRC deck and Magic's extraction see the bleed resistor as plain poly, and LVS found no resistor. The layout rule runs scripts/rppd_extblock.py after Magic, which draws EXTBlock over each rppd as its GatPoly and PolyRes grown by 0.18 um (Rppd.d).

## Driver metal rules at the generated cells

The gate contact of the generated 0.15/2 um NMOS came within 0.16 um of its own diffusion contacts on Metal1 (M1.b). Those two devices take a poly contact offset of 0.28 um. Contacts that are tied to the ring on Metal1 carried lone Via1 pads below the Metal2 minimum area (M2.d), and they are now drawn without Via1.

## Floating-rail zap stalled on the extracted core

With the trigger and driver extracted, the hbm_floating bench stopped at the instant its tester switch closed ("timestep too small" on the port current) at tt, ss_hot and ss_cold. A roff of 1 GOhm instead of 1 TOhm and a shunt resistance option did not help. The switch control now ramps over 10 ns instead of 1 ns, which moves the closing by 4.5 ns and lets the run through. The tester network's own 7.5 uH still sets the current's rise.

## Generated pages called the extracted core schematic

signoff tags every value with the netlist of the whole run, which reads schematic as long as one cell (the detector and the release here) is a schematic. The ramp map and corner crossings pages took that tag as the view of every cell. They now read the views from signoff's summary line, which names the schematic cells, and call the rest extracted.

## Model rail oscillated from step to step

The first model solved VDD with GATE held over the step and moved GATE by its coupling to VDD afterwards. Under HBM the two alternated between 0.27 and 1.91 V on every 20 ps step, because the array's transconductance of several siemens turned each GATE step into a large current step. GATE now moves with VDD inside the rail's implicit solve, and the HBM peak agrees within 0.2% at tt.

## Linear interpolation overstated currents below threshold

On a 0.1 V grid a current below threshold changes about 18 times between points, and a straight line between them overstates the midpoint about twice. The model's clamp current in the function sequence's powered stress, where GATE sits a few hundred millivolts up, came out 26% high. The tables are now interpolated geometrically along the controlling voltage and linearly along the other, and the error fell to 7%.

## Model released the keeper while the rail collapsed

After the unpowered stress the clamp drains its 1 nF rail in a few nanoseconds. POR stood at 0.34 V, above the Schmitt's trip scaled to the falling VDD, so the model's instant Schmitt released the keeper at 0.47 V, GATE was left floating high and the model drained the rail to 0.04 V instead of 0.30 V. On the transistors the Schmitt needs 35 ns to switch at 1.2 V and 128 ns at 0.5 V, longer than the collapse. The model's Schmitt now switches only after POR has stood past its trip for that delay, fitted at the two supplies.

## Model GATE stayed above the collapsing rail

With the release fixed, the model's GATE still sat 0.16 V higher than the transistors' while the rail fell. KB is pushed below VSS through its capacitor to VDD (to -0.47 V at tt), which turns the feedback PMOS hard on from GATE back to VDD. The model's KB now follows VDD's steps by the fitted coupling and recovers towards VSS, and the let-go agrees within 0.02 V at tt.

## VF-TLP deck voided at low levels

The vftlp deck measured GATE where VDD passes 1 V on every run. At 0.2 and 0.3 A the clamp holds VDD below 1 V, the measure found nothing, and signoff voided the run with its peak (six points of the first VF-TLP sweep). The deck now takes that measure only on pulses whose peak passes 1 V, and the sweep has no failed point.

## Pull-downs fought every powered zap

The stack of two NMOS gated by RELB and KB and the standing pull-down on KB were sized for ramps, and they fought the trigger whenever a zap found KB high. Before the release RELB and KB follow VDD, so the stack was fully on and the macro carried only 0.28 A of a 1.26 A zap at ss_cold. After the release the 0.18 pF from RELB to VDD lifted RELB with each step and turned the stack on again. A gate node that lags VDD already sits at vdd on a powered rail, so no lagging node could switch the pull-downs off. The stack and the standing device were replaced by one pull-down on PD, a NOR of KBN and HOLD, and HOLD is charged by a 30 ns edge sense on every fast edge. The keeper's set path is armed only while DET is low, so a powered edge cannot latch the clamp once the pull-down is gone, and the trigger went back to 48/0.13 um with 2 pF to VDD, because it now carries powered zaps alone.

## Edge hold emptied within 150 ns

The first HOLD was 0.2 pF emptied by a 0.15/4 um NMOS on VDD, and it fell below the NOR's threshold 40 ns after the edge. The pull-down returned while the HBM current still flowed, and a zap on a rail fed by a supply that only sources peaked at 2.65 V at tt (schematic, 2 us ramp, zap at 3 us). Longer drains of 30 and 100 um still let the pull-down back after about 150 ns. HOLD is now 0.5 pF with a 0.15/100 um drain, which holds the pull-down off for about a microsecond, and the sense PMOS is 8 um so that it fills the larger capacitor within a nanosecond.

## Edge hold crept up on a ramp

With HOLD at 0.2 pF and a 16 um pull-down, a 2 us ramp at ff_hot set the keeper (441 mA, schematic). The sense PMOS leaked into the small capacitor while SENSE trailed VDD by some 20 mV, HOLD reached 0.25 V, and the NOR's weak pull-ups could not lift PD against its 2 um NMOS at that low supply, so the pull-down stayed off from the start of the ramp. A latch that let HOLD empty itself through an NMOS on PD (M16) did not cure it alone, because PD never rose. HOLD went back to 0.5 pF, which the leakage cannot fill during a ramp, and M16 stays to keep HOLD empty while PD is high.

## Weaker bleed let a ramp latch at ff_hot

A 100 kOhm bleed held GATE lower on a floating rail, but with the 2/0.25 um pull-down a 2 us ramp at ff_hot latched the keeper (440 mA, schematic). At VDD near 0.35 V the pull-down barely conducts, and the 48 um trigger's weak-inversion current at the detector lag lifted GATE to within 16 mV of VDD. A 16/0.13 um pull-down cured the ramp (0.86 mA) but raised the turn-on peak of a powered zap to 2.49 V at tt, because it is fully on for the 2 to 3 ns before HOLD takes PD down. The pull-down is 6/0.13 um (1.5 to 1.8 mA on the same ramp, 2.32 V on the same zap).

## Bleed drained a sleeping rail at ff_hot

With a 100 kOhm rppd bleed, a 2 kV zap on the sleeping rail of the function sequence left it at 0.97 V at ff_hot, 74% of vdd, against the sequence's floor of 90%. Once the discharge is over GATE falls only through the bleed while HOLD still keeps the pull-down off, and at ff_hot the array conducts from a gate of about 0.35 V. A 60 kOhm bleed kept 1.31 V at ff_hot but let a floating rail climb to 2.46 V at ss_cold, and 80 kOhm missed both by a little. A replica of the trigger that ended the hold once DET had caught up made the floating peaks worse (2.6 to 2.7 V), because GATE is held by its own slow fall, not by the trigger, for most of the hold. The bleed is now rhigh of 80 kOhm at 25 C, whose negative temperature coefficient makes it weaker cold and stronger hot: the sleeping rail keeps 1.23 V at ff_hot and a floating rail peaks at 2.32 V at ss_cold (schematic, function bench and a zap 40 us after a 2 us ramp on a supply that only sources).

## Turn-on spike on a floating rail

On the extracted core a 2 kV zap on the released rail, fed by a supply that only sources, peaks at 2.45 V at tt and 2.47 V at ss_cold in its first 4 ns (hbm_floating_early, `make post` on revision e79b71c), where the schematic of the driver with the schematic array gave 2.32 V. The rail rises about 1 V in 3 ns on its 1 nF, GATE stays near 0.1 V for the first 2.5 ns, and PD follows VDD to 2.1 V before HOLD takes it down. The sense PMOS conducts only once SENSE trails VDD by its threshold, the same lag at which the trigger starts, and it then needs about a nanosecond to fill HOLD, so the pull-down holds GATE against the trigger and the 2 pF coupling at the start of the edge. The extracted array's gate bus adds to the load. The kick of the second floating-rail turn-on attempt (C5 onto M25, which pulls PD down from an NMOS threshold on KICK) takes about 0.1 V off, and the drawn driver with it peaks at 2.39 V at tt and ss_cold (fatfet-clamp design, Results). A pull-down at half width, the third attempt, latched a 2 us ramp at ff_hot and was dropped.

## Clear fault no longer seen by the function sequence

With the set path armed only while DET is low, the zap on the sleeping rail of the function sequence no longer sets the keeper, so the wake after it read the same with the clear PMOS's gate on VDD, and the planted fault driver_clear_disabled failed no row (clean-clone CI on revision 01b84b7). A keeper that is set only by an unpowered start or a fast power-up is cleared only by the release. The row powerup_fast_release now ramps VDD to 1.32 V in 0.2 us, which sets the keeper at every corner, and holds the time until the clamp lets go to 15 us (3.5 to 10.1 us over the corners, extracted). With the fault the clamp is still on at the end of the 20.2 us run.

## Edge hold kept its charge on a collapsed rail

After an unpowered 2 kV zap on a rail with 1 nF, the clamp drains the rail to its let-go voltage and leaves it there, and HOLD keeps 0.2 to 0.7 V because both of its drains (M15 on VDD and M16 on PD) need the supply. A 2 us ramp that closed 3 us later through 1 Ohm found the pull-down disabled and drew 28 mA at ff_hot on the extracted driver (`signoff sim signoff/fatfet_clamp.toml powerup_zapped --corner ff_hot` on the working tree of revision aa568e4 with that deck added, the deck now named zap_then_ramp). Through a power switch that only sources, the same ramp drew 155 mA at ff_hot (driver as schematic, trigger and array extracted).

An rhigh of 2 MOhm from HOLD to VSS emptied HOLD but also shortened the hold after a powered zap, so the pull-down came back while the HBM current still flowed. On a floating rail the zap then peaked at 2.71 V at tt and 3.15 V at ss_hot instead of 2.44 and 2.38 V, and the rail stayed at 2.67 and 3.07 V 5 us later. An 8 MOhm resistor kept the hold within 0.03 V but needed 2.5 mm of rhigh and still left 0.19 V on HOLD at ff_hot. With M15 replaced by a resistor and a capacitor from HOLD to VDD, a 2 us ramp at ff_hot latched the keeper (439 mA with 0.3 pF). These runs had the driver as schematic and the trigger and array extracted. The fix is M21, an NMOS from HOLD to VSS gated by ARM. It empties HOLD whenever the set path is armed, which is during an unpowered event and at the start of every ramp, and it is off on a powered rail, so the hold after a powered zap is unchanged.

## Keeper held on a collapsed rail

At ss_cold the clamp stops draining the rail after an unpowered zap at 0.39 to 0.48 V, where the array no longer conducts. The rail never reaches the keeper's let-go voltage, so the keeper stayed set. A power switch that closed 3 us later found the clamp on and was held at 345 mA until the release cleared the keeper (driver as schematic, trigger and array extracted). Only the keeper's own timer ends this state.

The timer does not cure this at ss_cold on the drawn driver. On a rail at 0.39 V and -40 C its inverter and M24 work in weak inversion, and when the timer starts to clear the keeper, KBN falls and TIMER with it, which slows the clear further. A power switch that closed 3 us after the zap found the keeper still set and was held at 345 mA for 1.3 us, until the timer cleared the keeper on the rising rail (zap_then_ramp_header at ss_cold, extracted, revision 31041ba, under the name powerup_zapped_header_peak). Without a supply the keeper lets go after about 8 us. The row stays open after this first attempt.

The second attempt looked at the node that starves the timer. With the keeper set on a rail of 0.39 V, KBN reaches only 0.27 V, because M10 (0.3/0.13 um) in weak inversion cannot carry the chain's current, so TIMER settles near 0.23 V and the inverter does not trip on the drawn driver. Making the inverter's NMOS ten times stronger than its PMOS did not change that. M10 at 1 or 2 um keeps KBN nearer the rail, the timer trips about 3.3 and 2.8 us after the zap at ss_cold, and the ramp through the switch draws 0.04 and 0.03 mA (extracted driver with M10 edited in its netlist). But KBN then rises with the rail at the start of every ramp and turns off M18, the pull-up of PD, so a 1.5 us ramp at ff_hot sets the keeper (441 mA with M10 at 1 um, where the present driver draws 3.3 mA). M10 was not changed, and the row stays open after this second attempt. A keeper on a rail that the clamp can no longer drain needs a let-go that does not depend on the rail, such as a timer fed from the keeper's own stored charge.

## Keeper timer on rhigh spread too far

The first keeper timer used 560 um of rhigh and 2.4 pF. It let go of a keeper set by a 0.2 us ramp after 2.2 us at ss_hot, but after 5.4 us at ff_hot and 6.2 us at ss_cold, because rhigh moves by 25% over its corners and falls 2300 ppm/K. A zap 2 us into a 10 us ramp then held the supply for 7.5 us at ff_hot. The timer resistor is now rppd (10% over its corners, 170 ppm/K), 1750 um with 2.9 pF, which lets go after 2.2 to 4.0 us with the driver as schematic and the trigger and array extracted, and after 1.9 to 4.1 us with the driver drawn and extracted (fatfet-clamp design, Results).

## Keeper timer short at ss_hot

With 2.9 pF on TIMER the driver_times block deck read a latch time of 1.64 us at ss_hot and 1.96 us at tt, from the end of a 0.2 us unpowered ramp until KB rose (schematic netlists), under the 2 us that leaves margin over the 1.6 us unpowered stress of the function sequence. The time spreads about 2 to 1 between ss_hot and ff_hot, of which the passives' corners give about 1.5, so a longer timer soon reaches the release at ff_hot. The powerup bench with a 0.2 us ramp and a 1 ns step let go after 1.9 us at ss_hot and 4.0 us at ff_hot as drawn, after 2.3 and 4.8 us with C4 at 88 x 28 um, and after 2.35 and 5.05 us with C4 at 88 x 23.4 um, M23 at 4 um long and M22 at 1 um wide, which raise the trip (driver as schematic, trigger and array extracted). The spines' TopMetal1 tabs of HOLD and SENSE bar C4 from growing to the left in the folded driver, so C4 is now 88 x 25.4 um (3.3 pF), reaching as far right as the array's width allows. That falls short of 2 us at ss_hot, which is listed as open.

## Zap inside a ramp stalled the timestep

The first deck of the zap inside a ramp (zap_in_ramp) stopped with "timestep too small" at the instant its tester switch closed at tt and ss_cold, with a 2 ns step bound. A 1 ns bound lets it through.

## Kick strength against fast ramps

The kick that turns the pull-down off in the first volt of a fast edge (C5, M25, R23) loads PD with the drain of M25. At the start of a ramp the pull-ups of PD work in weak inversion, and with M25 at 3 um or wider a 1.5 us ramp at ff_hot let GATE follow the trigger until the keeper set, so the clamp held the supply at 441 mA (driver as schematic, trigger and array extracted). M25 is 2 um, which keeps that ramp at 3.8 mA and takes about 0.1 V off the floating-rail spike (the second floating-rail turn-on attempt record).

## Folded rhigh from the generator shorted

R23 is 150 um of rhigh, and the folded driver is about 100 um tall, so R23 must bend. The kit generator's snake rhigh, with two and with three legs and with and without its guard ring, extracted in Magic as one device with both terminals on one net and a meaningless width, as the bent rppd had done. R23 is now drawn by hand as two legs joined at the bottom, in a cell whose name starts with rhigh. Magic extracts it as one rhigh of 150 um (the body's area over its width), and LVS matches the schematic's single device.

## Unguarded rhigh broke Rhi.b

In the folded driver R1, R2 and R23 have no guard rings of their own and share one ptap ring. scripts/rppd_extblock.py still grew their nSD by 0.23 um, past the pSD that Magic writes 0.18 um round the poly, and the deck flagged the nSD left outside pSD at each resistor (Rhi.b). The script now clips the nSD to the cell's own pSD, which keeps the 0.23 um margin in cells whose guard ring carries the pSD on.

## Small pads at the folded driver's new ends

The first build of the folded driver failed M1.d, M2.d, V1.c and V1.c1 at the free top ends of the upright R3 bars and at the drain of the upright M15, where the generator's own pads are below the minimum areas once nothing else is drawn over them. It also failed TM1.a where the TopMetal1 tab of C4 reached past C4's top plate in a sliver 0.9 um high. The ends now carry Metal1 and Metal2 pads of their own, and the tab lies inside the top plate.

## KICK coupled to SENSE

The first extraction of the folded driver gave 4.2 fF from KICK to SENSE. R23 stood 1 um off R2 along its 50 um, and the KICK track ran next to the SENSE track between the rows for some 16 um. A fast edge lifts KICK with VDD while C2 holds SENSE, so the coupling both loads the kick and lifts the gate of the sense PMOS M14. R23 now stands 3 um off R2, and the tracks between the rows read KICK, RELB, DET and SENSE from the bottom, so RELB and DET, which end further left, leave the KICK track without a neighbour. The coupling is now 1.1 fF.

## KICK line on the KBN track

Raising C5 by 1.3 um, to move its plate away from C4's, also raised the KICK line that ran at C5's lower edge onto the KBN track, and LVS found KICK joined to KBN. The KICK line now runs 1.5 um below the KBN track and reaches C5 on a Metal4 riser.
