# Floating-rail zap, attempt 3: attempt 2 with the collapse detector on POR

Circuit: attempt 2, with the release's collapse detector (M10 to M12) referenced to POR instead of DET, so that a rail decaying over microseconds also empties POR.

Figures, schematic, from `signoff sim signoff/fatfet_clamp.toml sleep_wake` over sleeps of 3, 10 and 30 us through 1, 10 and 100 kOhm with 2 us wakes, on the cells of revision ed980b1 with that change in cells/fc_release.sch and the present top level: full sleeps were clean at tt, ss_hot and ss_cold (at most 7.4 uA), but wakes from a rail that had sagged part of the way drew 34 mA at tt, 24 mA at ss_hot and 139 to 410 mA at ff_hot. With 10 us wakes at ff_hot the same cases drew 121 to 383 mA, and a rail at 1.02 V brought back to 1.32 V drew 24 mA.

Outcome: a path that must hold the clamp for about a microsecond after a zap needs a memory slower than that, and such a memory cannot tell a zap from a supply that comes back within a few microseconds. The path and the memory were removed, and the collapse detector on POR was kept.
