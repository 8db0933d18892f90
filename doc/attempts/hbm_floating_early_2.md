# Floating-rail turn-on, attempt 2: kick on PD

Circuit: a capacitor C5 from VDD onto a node KICK, an NMOS M25 from PD to VSS gated by KICK, and an rhigh R23 from KICK to VSS. On a fast edge KICK follows the rail by the ratio of C5 to its own load, so M25 turns the pull-down M1 off as soon as KICK passes an NMOS threshold, without the lag of the sense PMOS M14 and the time it takes to fill HOLD. R23 empties KICK within about 40 ns, and a ramp of 2 us leaves it near 30 mV.

The turn-on spike of hbm_floating_early comes from M1 holding GATE for the first 2.5 ns of the zap while the rail rises about 1 V (Design failures, Turn-on spike on a floating rail). On the driver without the kick, PD followed the rail to 2.1 V at ss_cold before HOLD pulled it down.

## Sizes

The runs below had the driver as schematic and the trigger and array extracted, with the detector and release as schematics. The floating-rail figure is the peak of VDD in the first 30 ns of the zap of hbm_floating, from a copy of the deck cut 30 ns after the zap, which gave the same peak as the whole deck (2.439 and 2.458 V at tt and ss_cold without the kick). The power-up figures are the peak clamp current of the powerup bench at ff_hot.

| C5 (um) | M25 w (um) | R23 l (um) | tt (V) | ss_hot (V) | ss_cold (V) | ff_hot (V) | 2 us ramp (mA) | 1.5 us ramp (mA) |
|---|---|---|---|---|---|---|---|---|
| none | none | none | 2.439 | 2.384 | 2.459 | 2.335 | 1.36 | 3.28 |
| 5 x 5 | 1 | 100 | 2.407 | 2.349 | 2.411 | 2.305 | | |
| 6 x 6 | 2 | 150 | 2.368 | 2.302 | 2.366 | 2.278 | | |
| 8 x 8 | 2 | 150 | 2.344 | 2.277 | 2.341 | 2.262 | 1.65 | 3.76 |
| 8 x 8 | 3 | 150 | | | | | | 441, latched |
| 8 x 8 | 4 | 150 | 2.31 | | 2.31 | | | 441, latched |
| 8 x 8 | 4 | 60 | 2.307 | 2.248 | 2.306 | 2.228 | | |
| 11 x 11 | 4 | 150 | 2.299 | 2.232 | 2.298 | 2.221 | | |
| 8 x 8 | 8 | 150 | 2.292 | 2.231 | 2.297 | 2.208 | 4.0 | 441, latched |
| 11 x 11 | 8 | 100 | 2.278 | 2.214 | 2.280 | 2.194 | | |

A wider M25 brings the spike down further, but its drain slows PD at the start of a ramp, where the pull-ups M17 and M18 work in weak inversion. At ff_hot a 1.5 us ramp then lets GATE follow the trigger long enough to set the keeper, and the clamp holds the supply at 441 mA. With M25 at 2 um the same ramp peaks at 3.8 mA. Two more runs had M10 widened to 2 um as well, which alone latches the 1.5 us ramp (Design failures, Keeper held on a collapsed rail), so they are not in the table. In them, widening M17 and M18 to 1 um brought the 2 us ramp back to 1.6 mA with M25 at 8 um but raised the spike to 2.32 V, and a second NMOS in series with M25, gated by VDD, did not keep the 2 us ramp from latching.

The driver keeps C5 at 8 x 8 um (0.1 pF), M25 at 2/0.13 um and R23 at 150 um.

## Whole clamp

With those sizes, on the same netlists, the other powered rows move as follows.

| Row | tt | ss_hot | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| hbm_powering_early, without the kick (V) | 2.374 | 2.337 | 2.380 | 2.273 | 2.4 |
| hbm_powering_early, with the kick (V) | 2.275 | 2.231 | 2.256 | 2.196 | 2.4 |
| vftlp_powered_peak, without the kick (V) | 2.573 | 2.534 | 2.582 | 2.487 | 2.6 |
| vftlp_powered_peak, with the kick (V) | 2.469 | 2.429 | 2.458 | 2.409 | 2.6 |
| function_floating_peak, with the kick (V) | 2.242 | 2.180 | 2.237 | 2.187 | 2.4 |
| powerup_2us, with the kick (mA) | 0.017 | 0.013 | 0.031 | 1.65 | 20 |

The function sequence had no error at any corner, and function_hold read at most 0.021 V. Supply steps of 0.3 and 0.5 V gave the same mean currents as without the kick within a few percent (the 8 um kick, supply_step bench).

## Outcome

The kick takes about 0.1 V off the floating-rail spike and the powered peaks at every corner, and it was kept. It does not reach the 0.1 V margin on the floating rail (2.34 V at ss_cold against 2.4 V), because a kill device strong enough for that loads PD and lets a fast ramp set the keeper. The figures of the drawn driver are in fatfet-clamp design, section Results.
