# bias: start charge over-cancelled on VBP once fine_core was extracted

With the extracted fine_core the PMOS dummy (hvt, 10.5 um by 2 um) gave back more charge at EN than the ring's starving PMOS took. VBP jumped about 1.2 mV above its running value at the first N0 rise and decayed over about five periods, so period 2 was 0.51% long at tt, -20 C, 1.62 V and 0.56% long at slow, -20 C, 1.62 V (bench ring). The line sat within 0.2 mV of its running value before EN, so the error came from the step at EN and not from the idle level.

The residual step does not track the corners. In quick 750 ns copies of bench ring the net step on both lines was positive at ss, cold and low supply and negative at ff, hot and high supply, and VBP follows any step on VBN through MN1. With the dummies at 6.5 um (PMOS) and 2.7 um (NMOS) period 2 was 0.26% long at slow and 0.44% short at fast.

Fix:
- MDP is 6.5 um wide, which centres the VBP step between the corners.
- MN1 and MP0 are twice as wide (4.4 um and 13.2 um) and CBP has twice the area (31 um by 31 um). The larger line capacitance halves the step in millivolts with the same time constant, and VBP still settles before EN at slow.
- MDN stays at 3 um, which centres the VBN step.

In the quick copies the wider branch took the period at fast, 85 C, 1.98 V from 2.82 to 2.71 ns and at slow, -20 C, 1.62 V from 2.70 to 2.62 ns, about the shift needed to centre the window, so MN0 stays at 1.2 um.

With this change bench startup (whole channel) reads the following worst period errors from period 2. Each was its own `signoff sim` run of that corner.

| Corner | period_error_pct | drift_lsb | vbn_dev_mv | vbp_dev_mv |
|---|---|---|---|---|
| tt | 0.037 | 0.021 | 0.003 | 0.144 |
| slow | 0.282 | 0.182 | 0.282 | 0.609 |
| fast | 0.245 | 0.145 | 0.297 | 0.279 |
| slow_rc | 0.268 | 0.140 | 0.263 | 0.596 |
| fast_rc | 0.204 | 0.155 | 0.251 | 0.227 |

The margin to 0.3% is small at slow and slow_rc. A better-tracking cancellation or a lower-impedance VBN line would be needed to gain more.
