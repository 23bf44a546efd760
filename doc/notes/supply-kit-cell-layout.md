# supply: the kit cells' layout capacitance in the routed logic

Bench supply simulated the routed logic's kit cells from the kit's plain cell SPICE, which gives their transistors no source and drain areas and has no wiring inside the cells. With the cells taken from the kit's layout, extracted with capacitance only (`parasitics = "c"` on every kit cell in signoff/foyer_chrono.toml), the same deck read 552.8 uA at tt against the specification's 450 uA: logic 272.2 (140.4 before), fine_core 215.0 (211.0), bias 55.5, reference 10.1 uA (`signoff sim` of bench supply at tt on the tree of commit 8505642 with the new configuration).

Cause: the logic runs on every ring period, so its current is its switched charge at 395 MHz, and the junctions and cell wiring nearly double that charge. A copy of bench supply with one ammeter a logic cell (`signoff sim` at tt, outside CI) split it as follows:

| Cells | uA each | uA |
|---|---|---|
| nine LFSR flops on the gated clock | 15.6 to 17.1 | 147.6 |
| clock gate, driving the gated clock net (11 clock pins, 13.5 fF of wire) | 36.5 | 36.5 |
| W, toggling on every CLK4 edge | 20.7 | 20.7 |
| S0, S0D, S4, S4D, at_last, OVF, with still data | 9.2 to 9.5 | 56.2 |
| compare, LFSR feedback, W's XNOR and the other cells | | 11.1 |

A flop with still data draws about 9.3 uA for its clock alone. In the same copy after the first attempt below, the fifteen flops and the clock gate on the ring clocks drew 245.6 uA whatever their logic (clock gate 31.5, W 21.1, LFSR 146.0, the five flops with still data 47.1 uA).

## Attempts

| Attempt | Bench supply at tt | Kept |
|---|---|---|
| OVF compare without its pipeline flop. The seed bit is a reset flop since the flow's mapping was mended, so the compare meets setup at ss_n40C_1v60 with 0.198 ns (bench flow); the gated clock loses a pin and its wire shrinks from 13.5 to 8.4 fF | 537.3 uA (logic 255.7, fine_core 216.0), CI run of c7b5c59 | yes |
| Denser placement (utilisation 75%, placement density 0.9) on top of the first, for less wire on the ring-clocked nets | 538.6 uA (logic 257.2), with one clkinv_1 that the flow then chose still on the plain SPICE; the gated clock's wire grew to 10.3 fF | no |
| A slower ring on top of the first: the bias diode MN0, its mirror MN1 and the VBP diode MP0 each 8.3% wider | 510.7 uA at a period of 2.691 ns (2.528 ns before); LSB 374.1 ps at fast_rc, 85 C, 1.98 V (bench ring) | no, since it spends half of the LSB row's margin and still misses |

The second and third were `signoff sim` runs of bench supply at tt on copies of the tree.

## Other rows

In the CI run of c7b5c59 every other row holds at each corner where it held in the run of f3fb465. The extracted flops and the new routed clock load moved S0 and S4 in bench aperture, whose margin at slow grew from 0.94 to 1.08 bin, and the flips of the model's block runs, whose worst bin at slow draw 8 fell from 34.4 to 32.9%. sampler_split at slow_rc read 0.124 bin against 0.108 before. Bench bins at slow_rc on the tree of 8505642 gave 0.108 with the old configuration and 0.124 with the new one, and 0.124 again with the new logic, so the move comes from the extracted flops on CLK0 and CLK4 in bench bins, one 5 ps step of the flip search. The row's worst, 0.130 bin at slow, is unchanged.

## Why the row stays missed

The logic and fine_core draw roughly in proportion to the ring frequency. In the third attempt a 6.4% longer period took 6.7% off the logic and 4.8% off fine_core. The slowest ring that the LSB row allows with 3% margin (3.104 ns at fast_rc, 85 C, 1.98 V, 11.6% slower than now) would bring their 471.6 uA to about 423 uA at best, and the channel to no less than about 488 uA with the bias and the reference. The logic's floor of about 245 uA is set by the number of registers on the ring clocks, so 450 uA needs a channel with fewer of them or a ring with less node capacitance, which is a change of architecture. active_current and active_margin stay in signoff/pending as unmet, with 537.3 uA from the CI runs of c7b5c59 and ab675c4 (logic 255.7, fine_core 216.0, bias 55.5, reference 10.1 uA).
