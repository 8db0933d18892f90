# Floating-rail zap, attempt 2: path gated by RELB and a rail memory

Circuit (revision ed980b1): a rail memory MEM in the release (rhigh 615 um, about 2 MOhm, from VDD and cap_cmim 40.8 x 40.8 um to VSS, held at VDD through a 1/0.13 um PMOS and 100 kOhm until the release), and two 24/0.13 um PMOS in series from VDD to GATE in the trigger, gated by MEM and by RELB. The path conducts while VDD stands a threshold above the level that MEM remembers.

Figures, schematic, from runs of the hbm_powered, hbm_floating and function benches at tt, ss_hot, ss_cold and ff_hot on revision ed980b1: floating-rail peak at most 2.17 V, rail at most 1.84 V 5 us after the zap, powered peak at most 2.08 V, and every other row met.

A sleep and wake bench (benches/sleep_wake.sp, a supply opened at 40 us with 1 nF and a load on the rail, and woken through a 2 us ramp) was then run on the same cells, with the strap resistors of the present top level. After a 3 us sleep through 1 kOhm the wake drew 264 mA at tt, with GATE at 0.80 V. MEM had followed the rail down while POR kept 0.8 V, so the release still read done and the path conducted until MEM caught up.

Outcome: both floating-rail rows met, and every fast wake of a power-gated rail drew hundreds of milliamperes. Not kept.
