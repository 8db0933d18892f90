# BigFET array sizing

The BigFET (fc_bigfet_array) is 40 repeated sg13_lv_nmos units between VDD and VSS, 2.4 mm of gate width in all. Each unit is 60 um wide in 12 fingers of 5 um with a channel length of 0.13 um. The drain is on VDD, the gate on GATE, and source and bulk on VSS. The planned layout places the 40 units in 8 x 5.

| Port | Connection |
|---|---|
| VDD | drains of every unit |
| GATE | gates of every unit, driven by fc_trigger and fc_gate_driver |
| VSS | sources and bulks of every unit |

## Choice of length and width

In this kit the NMOS threshold falls with channel length, so the shortest channel gives both the most drive and the least off-current. The unit run below shows this at every length from 0.13 to 0.3 um. The length is therefore 0.13 um, the kit minimum.

At the first-cut length of 0.15 um the 40 units would meet the drive rows and would leak 36.9 uA at ff_hot with GATE at 0 V. In standby the gate driver may leave GATE at up to 20 mV, and with GATE there the same array leaks 56.9 uA, above the array's 50 uA budget at ff_hot. At 0.13 um the array leaks 38.3 uA in that case.

The width is 40 units of 60 um. It carries 2.52 A at 2.25 V at ss_hot against the 1.33 A budget. The excess covers the strap and rail resistance of the drawn array, which the top level carries as two resistors (fatfet-clamp layout, Strap and rail resistance), and the count is chosen in Unit count below.

## Unit figures

Figures are for one 60 um unit and come from the schematic, by a DC run of benches/unit_dc.sp at the corner named in each column. Off-current is the drain current with the drain at the corner supply (1.32 V at ff_hot, 1.2 V at tt), so it includes junction and gate leakage.

| L (um) | On at 2.25 V, ss_hot (mA) | On at 2.05 V, ss_hot (mA) | Off at 1.32 V, ff_hot (uA) | Off with GATE at 20 mV, ff_hot (uA) | Off at 1.2 V, tt (nA) | Off with GATE at 20 mV, tt (nA) |
|---|---|---|---|---|---|---|
| 0.13 | 62.9 | 54.8 | 0.626 | 0.957 | 2.47 | 4.25 |
| 0.15 | 61.4 | 53.4 | 0.922 | 1.42 | 3.50 | 6.13 |
| 0.18 | 58.4 | 50.8 | 1.46 | 2.27 | 5.74 | 10.2 |
| 0.20 | 56.2 | 48.8 | 1.81 | 2.84 | 7.42 | 13.3 |
| 0.25 | 51.0 | 44.2 | 2.56 | 4.04 | 11.6 | 21.2 |
| 0.30 | 46.5 | 40.3 | 3.08 | 4.87 | 15.3 | 28.1 |

On-current is taken with the gate on the drain (Vgs = Vds). The deck prints ion_lNNN_ma (2.25 V), itlp_lNNN_ma (2.05 V), ioff_lNNN_ua (GATE at 0 V) and ioff20mv_lNNN_ua (GATE at 20 mV) for each length in nanometres, at whatever corner its header sets.

## Array figures

These come from the schematic, by a DC run of the netlisted fc_bigfet_array at the named corner. They equal 40 times the unit figures at 0.13 um.

| Figure | Corner | Array | Budget |
|---|---|---|---|
| Current at VDD = GATE = 2.25 V | ss_hot | 2.52 A | at least 1.33 A |
| Current at VDD = GATE = 2.05 V | ss_hot | 2.19 A | at least 1 A |
| Off-current, GATE at 0 V, VDD 1.32 V | ff_hot | 25.1 uA | at most 50 uA |
| Off-current, GATE at 20 mV, VDD 1.32 V | ff_hot | 38.3 uA | at most 50 uA |
| Off-current, GATE at 0 V, VDD 1.2 V | tt | 0.099 uA | at most 0.5 uA |
| Off-current, GATE at 20 mV, VDD 1.2 V | tt | 0.170 uA | at most 0.5 uA |
| VDD at 1.33 A, GATE on VDD | ss_hot | 1.53 V | at most 2.25 V |
| VDD at 1 A, GATE on VDD | ss_hot | 1.33 V | at most 2.05 V |

## Unit count

Off-current and drive both scale with the count, so the count trades the stretch row standby_hot (at most 20 uA at ff_hot) against the HBM peak at ss_hot. The table comes from schematic runs of the hbm, tlp and standby benches on variants of this design's netlists with the array cut to N units and the top level's strap resistors scaled by 40/N (the drawn array's 35 and 37 mOhm). The variants were made for this trade and are not committed. The design itself is judged on its extracted 40-unit array in the sign-off runs.

| Units | Standby at ff_hot (uA) | HBM peak at ss_hot (V) | TLP mean at ss_hot (V) |
|---|---|---|---|
| 28 | 19.6 | 1.86 | 1.68 |
| 32 | 22.3 | 1.73 | |
| 36 | 25.1 | 1.62 | |
| 40 | 27.8 | 1.535 | 1.41 |

28 units would meet the stretch row, but their HBM peak at ss_hot sits 0.14 V under the process's 2.0 V minimum drain-source breakdown, and with every cut of the straps at the process specification's maximum resistance it reaches about 1.97 V. The peak is a binding row and breakdown cannot be simulated, while standby_hot gates nothing, so the array keeps 40 units. standby_hot stays in the pending list with its figure.

## Breakdown

The compact model has no avalanche or snapback. The process specification gives a drain-source breakdown of 2.0 V minimum at 0.13 um, which no simulation here can check, so breakdown of the array is left to silicon.
