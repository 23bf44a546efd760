# layout: node wiring far above its estimate

The first extracted fine_core ran at a period of 4.86 ns at tt, against 2.48 ns for the schematics at tt, 1.8 V, 27 C. The window is 1.957 to 3.2 ns. Each ring node carried about 24 fF of extracted wiring, against the 5 fF (3 fF in the ring, 2 fF in fine_core) that the schematics estimate. The largest parts were:
- the node track, which spans the row so that every node sees the same wire, with its neighbours at 0.4 um spacing (about 5 fF to the next node track, and 4.8 fF from N0 to the EN track);
- the stub from the ring band through the buffer row to the sampler, about 30 um of metal2;
- the sampler input, which ran about 30 um in metal4 beside the STOP line to the input pair in the fourth row of the tile (about 2 fF to STOP).

The second cut ends the tracks after the last stage, spaces the node tracks at 1.6 um and puts the input pair in the first row of the sampler tile. The node wiring fell to 17.0 to 18.6 fF and the period at tt to 3.92 ns, still outside the window.

| Run | Corner | Netlist | Period |
|---|---|---|---|
| `signoff sim signoff/foyer_chrono.toml ring --corner tt --at vdd=1.8 --at temp=27`, before the layout key | tt | schematic | 2.48 ns |
| `signoff sim signoff/fine_core.toml ring --corner tt`, first cut | tt | extracted | 4.86 ns |
| `signoff sim signoff/foyer_chrono.toml ring --corner tt --at vdd=1.8 --at temp=27`, first cut | tt | extracted | 4.86 ns |
| `signoff sim signoff/fine_core.toml ring --corner tt`, second cut | tt | extracted | 3.92 ns |
| `signoff sim signoff/fine_core.toml ring --corner tt`, third cut | tt | extracted | 3.148 ns |
| `signoff sim signoff/foyer_chrono.toml ring --corner tt --schematic --at vdd=1.8 --at temp=27`, third cut's finger split | tt | schematic | 2.075 ns |
| `signoff sim signoff/foyer_chrono.toml ring --corner slow_rc --at vdd=1.62 --at temp=-20 --schematic` | slow_rc | schematic | 1.70 ns |
| `signoff sim signoff/fine_core.toml ring --corner slow_rc`, first cut | slow_rc | extracted | 4.64 ns |

The extracted runs hold fewer than 511 periods, so the bench gives no lsb figure. Their periods are the mean from period 256 (200 for the first cut at tt) to the end, read from the waves of each run.

The third cut changes the floorplan. Each stage's switch pair faces the next stage's input across a band of three node tracks at 1.2 um pitch, with the starving devices at the rails and EN, ENB, VBN and VBP outside the band. The stages sit in the folded order 0, start cell, 1, 3, 2 between the two dummies, so that no node link spans more than two tiles, and N2, the one short link, runs on past its stage to the length of the others. The node buffer and the sampler sit directly below their stage, on a straight metal4 stub from the switch NMOS drain. After `signoff extract signoff/fine_core.toml fine_core` the node wiring is 10.9, 10.4, 10.2 and 11.4 fF on N0 to N3, and X carries 4.5 fF. The largest parts left are the 17 um stub through the buffer row to the sampler's input row, and the sampler's own input routing, both of which the new sampler tile will redraw. The third cut runs at 3.148 ns at tt (lsb 393.5 ps), inside the window.

The finger split of the third cut moves the starving devices to other model bins, because the kit's models are binned by finger width (MPS from 6.91 um to 4.605 um, and 6.16 um in stage 0, MNS from 7.53 um to 2.51 um). With the same split in the schematic, the schematic ring runs at 2.075 ns at tt instead of 2.48 ns, so the extracted period is 52% above its own schematic. The wiring alone explains about 27% of that, and the rest has not been traced. The schematic was not rerun at the other corners, where the faster bins may take the fast end below 1.957 ns. Either the split must keep the original finger widths, or the starving widths must be set again for the new bins.

Not fixed yet. If the period scales with node capacitance, the tt runs put the device load near 15 fF a node, and the ring then stays in the window at tt only with at most about 8 fF of wire. The node buffer beside its stage, shields instead of wide spacing and a shorter stub can remove part of the rest, but the stage current or the node load must be revisited together with the layout. The first cut at slow_rc slowed far more than its extra capacitance explains, which has not been traced.
