# Floating-rail turn-on, attempt 3: pull-down at half width

Circuit: the pull-down M1 of the gate driver at 3/0.13 um instead of 6/0.13 um, with no kick. A weaker M1 takes less of the trigger's current in the first nanoseconds of a zap, before the edge sense turns it off.

Figures, driver as schematic with the trigger and array extracted and the detector and release as schematics. The floating-rail figure comes from the copy of hbm_floating cut 30 ns after the zap (the second floating-rail turn-on attempt record), the others from hbm_powering and from the powerup bench with ramp_us = 2.

| Figure | tt | ss_hot | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| floating-rail spike, M1 at 6 um (V) | 2.439 | 2.384 | 2.459 | 2.335 | 2.4 |
| floating-rail spike, M1 at 3 um (V) | 2.362 | 2.297 | 2.374 | 2.262 | 2.4 |
| hbm_powering_early, M1 at 3 um (V) | 2.291 | 2.248 | 2.282 | 2.186 | 2.4 |
| powerup_2us, M1 at 3 um (mA) | 0.017 | 0.012 | 0.016 | 439, latched | 20 |

## Outcome

Halving M1 takes 0.07 to 0.09 V off the spike, a little less than the kick, but the pull-down then no longer holds GATE against the trigger at the start of a 2 us ramp at ff_hot. GATE follows the rail, the keeper sets and the clamp holds the supply at 439 mA, so a wake at the specified limit latches. M1 stays at 6 um and the kick of the second attempt is kept. The floating-rail spike is open after this third attempt, with the figures of the drawn driver in fatfet-clamp design, section Results.
