# ring: start cell unbalanced on the drawn core

Bench bins on the extracted core (CI run on commit a12142d) put most of the bin error in bins 3 and 7, the two bins that end on an N0 edge. Bin 7 (N3 rising to N0 rising) was short and bin 3 (N3 falling to N0 falling) was long at every corner:

| Corner | bin 3 | bin 7 | T/8 | bin_error_pct |
|---|---|---|---|---|
| tt | 381 ps | 245 ps | 315 ps | 22.1 |
| slow | 414 ps | 266 ps | 328 ps | 26.4 |
| fast | 397 ps | 220 ps | 336 ps | 34.4 |

## Cause

The free run of bench bins (STOP held low) shows that the node crossings themselves were uneven, not only the samplers' flips. On commit cebdffa at tt the eight bins between VREF crossings were 345, 280, 339, 393, 277, 331, 295 and 258 ps. Two effects add up:
- Every starved stage passed a falling output about 55 ps slower than a rising one. P0 to P3 carry 6 to 7 fF of drawn wire against about 3 fF on Q0 to Q3, so a rising output gets more charge from its starving node when the switch turns on. The slews were balanced on the schematic, where neither node had wire.
- The start cell added its own imbalance on N0 (393 ps falling, 258 ps rising).

The balance also moves with the corner, because the stages' bias does not hold the NMOS and PMOS currents in one ratio. Falling outputs were 15 ps faster than rising ones at slow and 125 ps slower at fast.

## Fix

The starving devices of all four stages are re-trimmed on the extracted core, with the samplers of the new tile (see the note "layout: sampler decisions pushed one way by coupling in the tile"):

| Device | Before | After |
|---|---|---|
| MNS1 to MNS3 | 7.53 um (3 x 2.51) | 8.67 um (3 x 2.89) |
| MPS1 to MPS3 | 27.63 um (6 x 4.605) | 21.27 um (6 x 3.545) |
| MNS0 | 8.7 um (3 x 2.9) | 10.88 um (4 x 2.72) |
| MPS0 | 30.8 um (5 x 6.16) | 24.03 um (5 x 4.805) |

MNS0 takes a fourth finger, because 3.6 um fingers do not fit under the switch. The dummies at the row ends take the sizes of the inverting cells. We chose the sizes from the free run of bench bins on a copy of the extracted netlist with the widths scaled, at tt, slow and fast, and then drew them.

Free run of bench bins (STOP held low), each bin between VREF crossings against T/8. The runs on commit b626b6b are the free runs of the bench bins runs below, and the slow and fast runs on commit cebdffa are the same free run in a copy of the deck with the corner's models:

| Corner | Commit cebdffa | Commit b626b6b |
|---|---|---|
| tt | +9.6, -11.0, +7.6, +24.9, -12.0, +5.1, -6.1, -18.1% | -0.1, -2.2, -0.0, +1.5, -2.5, -2.7, +4.3, +1.8% |
| slow | -5.8, -1.7, -6.6, +28.5, -2.6, -8.6, +1.7, -4.9% | -11.9, +2.8, -12.3, +10.1, +1.5, -14.5, +7.5, +16.8% |
| fast | +20.4, -18.0, +20.8, +23.5, -21.8, +18.8, -11.1, -32.6% | +3.5, -0.4, +7.6, -0.6, -6.3, +2.7, +7.4, -13.9% |

bin_error_pct of bench bins (`signoff sim signoff/foyer_chrono.toml bins --corner CORNER --samples 0` on each commit), from the samplers' own flips:

| Corner | a12142d (CI) | cebdffa | 62802a2 | b626b6b |
|---|---|---|---|---|
| tt | 22.1 | 22.05 | 10.46 | 11.21 |
| slow | 26.4 | | 14.24 | 15.02 |
| fast | 34.4 | | 14.84 | 14.80 |

The bins runs of the 62802a2 column were made on the working copy just before that commit, whose EN line also crossed N3. The period at tt moved from 2.518 ns to 2.526 ns. Bench ring gives 2.748 ns at slow_rc, -20 C, 1.62 V (commit f6fbf42, whose ring is that of b626b6b) and 2.307 ns at slow, -20 C, 1.98 V (commit b626b6b), the two ends of the window, against 2.791 and 2.327 ns before (`signoff sim signoff/foyer_chrono.toml ring --corner slow_rc --at vdd=1.62 --at temp=-20`, and `--corner slow --at vdd=1.98 --at temp=-20`).

## What is left

The start cell's share of the period still moves with the corner, because its NAND is not starved and runs fast at ff and 1.98 V, where the starved stages are slow. In the free run bin 7 goes from +16% at slow to -14% at fast, and sizes alone can only centre that spread. We tried the NAND as knobs on the same copy of the netlist: halving the EN series device (MNA2) or both NMOS narrowed the spread of bin 7 from 30 to about 25 points, but moved bin 7 long at tt by 10 to 25%, more than MPS0 can take back in its row, and halving both NMOS widened the spread of bin 3 from 11 to 21 points. A larger NAND NMOS widened the spread of bin 7 to 37 points. A start cell whose NAND is starved from the same bias would track the other stages.
