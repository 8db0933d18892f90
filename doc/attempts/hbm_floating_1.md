# Floating-rail zap, attempt 1: path gated by RELB and POR

Circuit: two 4/0.13 um PMOS in series from VDD to GATE, one gated by RELB and one by the release's POR node, added to the first clamp.

Figures, schematic, from the design review of the first clamp (case 12, Powered zaps): the floating rail returned to 2.00 to 2.12 V 5 us after a 2 kV zap at tt, ss_hot and ss_cold, with peaks of 2.20 to 2.31 V, and the settle current of the power-up bench at ff_hot rose from 26.9 to 53.7 uA.

Outcome: hbm_floating_recovery missed at every corner but ff_hot, and the settle margin at ff_hot halved. POR approaches VDD only some microseconds after the release, so the gate on POR leaves the path half on through the settle window of the power-up. Not kept.
