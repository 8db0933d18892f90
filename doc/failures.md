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
