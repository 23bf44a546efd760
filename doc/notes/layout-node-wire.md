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
| `signoff sim signoff/fine_core.toml ring --corner tt`, fourth cut | tt | extracted | 2.5917 ns |
| `signoff sim signoff/foyer_chrono.toml ring --corner tt --schematic --at vdd=1.8 --at temp=27`, third cut's finger split | tt | LVS netlist, no wire estimates | 2.075 ns |
| bench ring on the LVS netlist with the third cut's extracted wire capacitances added as capacitors | tt | LVS netlist and wiring | 3.04 ns |
| `signoff sim signoff/foyer_chrono.toml ring --corner slow_rc --at vdd=1.62 --at temp=-20 --schematic` | slow_rc | schematic | 1.70 ns |
| `signoff sim signoff/fine_core.toml ring --corner slow_rc`, first cut | slow_rc | extracted | 4.64 ns |

The extracted runs of the first three cuts hold fewer than 511 periods, so the bench gives no lsb figure. Their periods are the mean from period 256 (200 for the first cut at tt) to the end, read from the waves of each run.

The third cut changes the floorplan. Each stage's switch pair faces the next stage's input across a band of three node tracks at 1.2 um pitch, with the starving devices at the rails and EN, ENB, VBN and VBP outside the band. The stages sit in the folded order 0, start cell, 1, 3, 2 between the two dummies, so that no node link spans more than two tiles, and N2, the one short link, runs on past its stage to the length of the others. The node buffer and the sampler sit directly below their stage, on a straight metal4 stub from the switch NMOS drain. After `signoff extract signoff/fine_core.toml fine_core` the node wiring is 10.9, 10.4, 10.2 and 11.4 fF on N0 to N3, and X carries 4.5 fF. The largest parts left are the 17 um stub through the buffer row to the sampler's input row, and the sampler's own input routing, both of which the new sampler tile will redraw. The third cut runs at 3.148 ns at tt (lsb 393.5 ps), inside the window.

The 2.075 ns run used the LVS netlist, which carries no wire estimate, so it is not the schematic period of the new finger split. With the extracted wire capacitances of the third cut added to that netlist as plain capacitors (N0 to N3 10.9, 10.4, 10.2 and 11.4 fF, X 4.5 fF, P0 to P3 6.9, 5.9, 5.9 and 5.9 fF, Q0 to Q3 about 3.1 fF), the ring runs at 3.04 ns at tt. The wiring therefore explains the extracted period to within 3.5%, and the finger split stays as drawn. The period is set by the bias on the extracted core, so the layout is judged by short and equal node wiring.

## Fourth cut

The fourth cut redraws the sampler tile for the double-tail sampler and shortens the node wiring inside it. Every sampler is one tile of six rows, repeated under its stage:

| Row | Rail | Devices |
|---|---|---|
| first stage | VSS, below the buffer | MINN, MTAIL, MINP |
| second stage | VSS | MXN, MLNN, MLNP, MXP |
| latch, NMOS | same VSS rail | MCKN, MFN1, MFN2, MBN1, MBN2 |
| resets | VDD | MRDN, MPRE, MCKP, MRDP |
| second-stage tail | same VDD rail | MLPN, MTAIL2, MLPP |
| latch, PMOS | VDD | MFP1, MFP2, MBP2, MBP1 |

MINP sits at the top right of the tile, and the node stub lands on the via of its gate pad, so IN has no track and no metal4 line inside the sampler. The STOP tree keeps its equal paths and ends on each sampler's CLK line below the last rail.

The node tracks moved to a 1.55 um pitch (C 8.4 um, B 9.95 um, A 11.5 um). The links that run back along the row now have a track of their own over most of their length, with N3 on C and N2 on B, so that N3 no longer runs between N0 and N1. N2 is the one link that spans a single tile and has the fewest neighbours, so its track runs on past its stage to 16.4 um, a length taken from the extraction.

Wiring from `signoff extract signoff/fine_core.toml fine_core`, summed over every capacitor that the extracted netlist puts on the net:

| Net | Third cut | Fourth cut |
|---|---|---|
| N0 | 10.91 fF | 8.64 fF |
| N1 | 10.43 fF | 8.32 fF |
| N2 | 10.19 fF | 8.45 fF |
| N3 | 11.36 fF | 8.89 fF |
| X | 4.55 fF | 4.51 fF |
| P0 | 6.89 fF | 6.89 fF |
| P1 to P3 | 5.94 to 5.95 fF | 5.94 to 5.95 fF |
| Q0 | 3.21 fF | 3.21 fF |
| Q1 to Q3 | 3.06 to 3.07 fF | 3.06 to 3.08 fF |

`signoff sim signoff/fine_core.toml ring --corner tt` on the fourth cut gives period_ns = 2.5917 (lsb 324.0 ps, supply 268.2 uA), against 3.148 ns for the third cut. Most of the step comes with the new sampler, whose input device is 1 um by 0.15 um against 3 um by 0.6 um before; the wiring alone removes about 2.3 fF of roughly 23 fF a node. This run holds more than 511 periods, so the bench gives its own period figure.

The nodes are still above the 7 fF that we aim for, and N3 is 0.57 fF above N1. The largest parts left are the stub, about 20 um of metal4 from the switch NMOS drain through the buffer rows to the sampler (about 1.5 fF at the kit's metal4 fringe of 37 aF/um an edge), and the 13 to 15 um node tracks (about 1.1 to 1.3 fF each). N3 carries the longest link, from stage 3 back to the start cell's input at 3.2 um into its tile, and about 0.35 fF more coupling to ENB than the other nodes, which has not been traced. The stub can only become short if the buffer's input inverter and the sampler's input pair move up beside the switch pair, which puts about 10 um of wire on B and on DIP and DIN instead. The P and Q wiring is unchanged from the third cut, because the switch devices still sit across the node band from the starving drains.

The first cut at slow_rc slowed far more than its extra capacitance explains, which has not been traced.
