# sampler: late aperture on the drawn core

On the fifth cut of the tile, the extracted fine_core with the bias schematic at tt latched F0 = 1 for STOP at 10.4 ns, where N0 was still at 0 V (sampler check, table in the note "layout: sampler decisions pushed one way by coupling in the tile"). The second stage of the double-tail sampler carries 3 to 10 fF of wire per net, so the latch came on late and followed the node after it had crossed VREF.

Fix: the latch PMOS (MLPN, MLPP) are 2 um and the clock inverter is MCKP 3 um and MCKN 1.5 um. These devices fit the existing rows, so the tile grows by 1 um at the MCKN row only, and the wire on N0 to N3 is unchanged (8.63, 8.31, 8.44 and 8.88 fF). With the device widths scaled in a copy of the extracted netlist, larger MXP and MXN made F0 wrong again, because they hold OP and ON low until DIP and DIN have fallen further. Larger MLNN, MLNP and MTAIL2 moved the flip by less than 10 ps, so they stay as they were.

We found the flips by stepping STOP on the extracted netlist (check deck with the STOP times changed):

| Flip | Fifth cut | Resized |
|---|---|---|
| F0, N0 rising through 0.9 V at 10.575 ns | STOP between 10.375 and 10.39 ns | STOP between 10.400 and 10.405 ns |
| F1, N1 falling through 0.9 V at 10.915 ns | STOP between 10.755 and 10.77 ns | STOP between 10.75 and 10.76 ns |

The sampling instant is still 160 to 175 ps after the start of the STOP edge. Most of that delay comes before the second stage. STOP reaches 1.1 V at the core's port about 100 ps after its edge starts (a 100 ps edge through 500 Ohm into 43 fF of STOP wire and the gates of four samplers), and only then does TAIL collapse and DIP and DIN start to fall. So F1 still reads 0 for STOP at 10.8 ns, where N1 is at 1.21 V and crosses 0.9 V 115 ps later. The rising flip of F0 now clears the 10.4 ns check point by less than 5 ps.

With a 20 ps STOP edge in a copy of the check deck, the resized core reads all seven STOP times correctly.

Not fixed. A shorter aperture needs a faster first stage or a faster STOP at the samplers, not a larger second stage.

Bench bins on the resized core at tt (`signoff sim signoff/foyer_chrono.toml bins --corner tt`) still misses two rows:

| Figure | Nominal | Ten mismatch samples |
|---|---|---|
| split_bins | 0.143 bin | 0.075 to 0.225 bin |
| bin_error_pct | 20.5 % | 15.9 to 22.5 % |
| delay_ps_0 to 3 | 84.7, 88.6, 67.2, 72.0 ps | |
| offset_ps_0 to 3 | 7.8, -5.9, 23.4, 8.8 ps | |
| period_ns | 2.623 | 2.43 to 2.78 |

## STOP driver

STOP reached the four samplers through the bench's 500 Ohm (or the aqc) into about 43 fF of tree and the clock gates of four samplers, so its edge at the samplers took about 100 ps, and STOP stayed high through power-down with every sampler holding a decision and its second-stage tail on. fine_core now clocks its samplers from its own driver at the root of the STOP tree, so the tree and the four samplers still see equal wire:

| Device | Size | Reason |
|---|---|---|
| MDP1, MDP2 | 4.5 um | NAND pull-ups on STOP and EN |
| MDN1, MDN2 | 8 um each, in series | NAND pull-down, sized for the STOP delay at ss, 1.62 V |
| MDPI | 28 um, hvt, two 14 um halves | drives the tree and the samplers' clock gates, about 100 fF; high-threshold because it is off through power-down |
| MDNI | 10 um, two 5 um halves | about the PMOS's strength, so STOPG falls about as fast as it rises |

The driver sits below the trunk of the tree, its inverter straight under the root, between a VSS rail and a VDD rail of its own. EN comes down from its row line on metal4 between the end of track C and the start cell's X, so it crosses N0 only, and passes under the tree on metal3. The cell grows from 4100 to 5500 um^2, mostly for the 14 um inverter PMOS halves and the full-width rails, and the node wire is 8.66, 8.32, 8.46 and 8.94 fF on N0 to N3 (`signoff extract signoff/fine_core.toml fine_core` on commit b626b6b), against 8.63, 8.31, 8.44 and 8.88 fF before. STOPG carries 53.7 fF of wire and EN 19.3 fF.

The samplers' clock STOPG is STOP AND EN. When EN falls, STOPG falls and every sampler resets, while the NOR latch behind it keeps F. A stop must come at least two periods before EN falls, so a clock cut by EN never cuts a legal decision. STOP now sees about 12.5 um of gate and 1 fF of wire. On the extracted netlist of commit b626b6b at tt, with STOP stepped once through 500 Ohm in a copy of the bins deck, STOPG rises in 80 ps (10 to 90%) and 96 ps after STOP's VDD/2 crossing at the port, and falls in 69 ps.

The driver alone did not move the split. In a copy of the extracted netlist of commit cebdffa with a NAND and inverter added in front of the tree, bench bins at tt gave split_bins = 0.139 and the same flip offsets as without it, within the 3 ps step of the search. The split came from coupling between neighbouring tiles (note "layout: sampler decisions pushed one way by coupling in the tile"). With a 41 ps edge in that copy (a four-stage taper ending in a 48 um PMOS) the split was 0.129 bin and the decisions came about 65 ps later than with a NAND and one inverter, so the driver is sized for delay rather than for a 20 to 30 ps edge.

The driver adds its own delay to every decision, which counts against the aperture margin. Bench bins gives the decision delay from STOP's VDD/2 crossing at the port (delay_ps_0 to 3):

| Corner | Commit cebdffa | Commit 62802a2, 4 um NAND, 20 um inverter | Commit b626b6b |
|---|---|---|---|
| tt | 70 to 88 ps | 181 to 192 ps | 165 to 175 ps |
| slow | | 286 to 302 ps | 271 to 285 ps |
| fast | | 136 to 150 ps | 124 to 140 ps |

The 8 um NAND took about 34 ps off the delay at slow (a copy of the extracted netlist with the edge measured at the samplers' clock). A 20 um inverter PMOS of standard threshold leaked 0.88 uA at fast in power-down (note "fine_core: power-down share grew with the resized sampler"), so the inverter PMOS is hvt and 28 um, which costs about 11 ps at slow against the 20 um standard device.

The bins runs of the 62802a2 column were made on the working copy just before that commit, whose EN line also crossed N3.

Bench aperture (`signoff sim signoff/foyer_chrono.toml aperture --corner CORNER`):

| Corner | aperture_margin_bins | routing_room_ps |
|---|---|---|
| slow, commit 62802a2 | 0.856 | 115 |
| fast, commit 62802a2 | 1.750 | 534 |
| slow, commit b626b6b | 0.907 | 131 |
| fast, commit b626b6b | 1.723 | 543 |

Before the driver the CI run on commit a12142d left 257 ps or more at every corner. At slow the room for routed clock latency is now 131 ps, less than the 150 ps that routing may add, so the clock tree of the logic must stay below that or the driver must become faster.

## Split at the slow corner

At slow the four samplers share one offset. With every coupling between samplers moved to ground in a copy of the extracted netlist, all four rising flips came 40 ps earlier against their crossings than the falling ones (split_bins = 0.126), so the cause lies in the sampler itself, not in its neighbours. The regeneration time is 175 ps at slow against 66 ps at tt, and the input pair sits near threshold at VREF, so the pair's own curvature counts for more while the first stage integrates. Tries on copies of the extracted netlist at slow, each a bench bins run:

| Try | split_bins |
|---|---|
| commit 62802a2 as drawn | 0.146 |
| couplings of OP to CLKB and to STOPG made equal to ON's | 0.136 |
| 5 pF more on VREF | 0.116 |
| MTAIL 4 um (from 2 um) | 0.117 |
| inverter twice as wide | no value, F undecided after 2 ns |

In four of seven such copies at slow one step of the search left F between the rails 2 ns after STOP, so the sampler's slow regeneration at ss, -20 C, 1.62 V is also a risk of its own. The split at slow stays open. A faster first stage (a wider tail with a shorter DIP and DIN wire) or a more stiffly decoupled VREF would each take about a quarter of it.
