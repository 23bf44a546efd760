# layout: sampler decisions pushed one way by coupling in the tile

On the fourth cut the samplers of the extracted fine_core did not follow the ring. With the extracted core and the bias schematic at tt, most F outputs read 0 whatever the node level (STOP at 11.2 ns: N0 to N3 at 1.72, 0.43, 0.84 and 1.72 V, F0 to F3 latched 0, 0, 0, 1). The schematic sampler with the same extracted capacitances to ground decides correctly, so the cause was the coupling between nets of the tile, not their load.

The fourth tile ran every net on its own metal4 line at 0.7 um pitch over the full height of six rows (about 45 um), in the order DIN, ON, CLK, CLKB, TAIL, F, FB, OP, DIP. STOP ran beside ON only, so each rising edge of STOP kicked one side of the latch, and F ran beside FB.

The fifth cut redraws the tile as follows, each step checked with the sampler check below:
- The tile is mirror-symmetric about its centre line. DIN/DIP, ON/OP and F/FB take mirrored lines, STOP takes the centre line, and a net and its mirror share a metal3 level where their spans allow it.
- The rows run first stage, resets, second stage, NMOS latch, PMOS latch, second-stage tail with MCKP, and MCKN alone at the bottom. DIN and DIP end where ON and OP begin, so each pair shares one line. F and FB only cross the channel between the two latch rows.
- TAIL runs on a mirrored pair of lines beside STOP in the first two rows only. CLKB runs on the outer pair in the bottom two rows, away from STOP, because the rising STOP slowed the fall of CLKB.
- The facing levels of two rows are two pitches apart.

The first steps removed the STOP kick, but the decisions then went the wrong way for a different reason. DIP and DIN had both collapsed before CLKB fell and LT rose, so the second stage regenerated from the kick of DIP on OP and not from the input. With the CLKB and LT wire capacitance set to zero in the extracted netlist, the same STOP time decided correctly. That points to the slow second stage as the cause.

Coupling of sampler 0, from `signoff extract signoff/fine_core.toml fine_core` (sum of every capacitor between the two nets; samplers 1 to 3 agree within 0.1 fF):

| Pair | Fourth cut | Fifth cut |
|---|---|---|
| STOP to OP / ON | 0.19 / 4.19 fF | 0.89 / 1.14 fF |
| CLKB to OP / ON | 0.26 / 0.32 fF | 0.59 / 0.83 fF |
| LT to OP / ON | 1.09 / 0.96 fF | 0.83 / 0.80 fF |
| TAIL to OP / ON | 0.45 / 0.10 fF | 0.01 / 0.01 fF |
| TAIL to DIP / DIN | 0.61 / 0.55 fF | 0.83 / 0.84 fF |
| STOP to DIP / DIN | 0.23 / 0.41 fF | 0.38 / 0.37 fF |
| F to FB | 4.32 fF | 1.53 fF |
| FB to OP / F to ON | 2.94 / 0.27 fF | 1.05 / 1.03 fF |
| DIP to OP / DIN to ON | 1.89 / 2.19 fF | 0.19 / 0.26 fF |
| OP / ON total | 13.9 / 14.6 fF | 9.2 / 9.7 fF |
| FB / F total | 11.2 / 11.2 fF | 5.6 / 5.7 fF |
| TAIL / CLKB / LT total | 7.6 / 7.7 / 4.1 fF | 5.2 / 5.0 / 3.1 fF |
| DIP / DIN total | 5.7 / 5.7 fF | 3.3 / 3.3 fF |
| N0 to N3 total | 8.64, 8.32, 8.45, 8.89 fF | 8.63, 8.31, 8.44, 8.88 fF |

About 0.64 fF of LT to OP and to ON lies inside MLPN and MLPP, between the source column and the drain column, so LT cannot come below 0.3 fF in this tile.

The sampler check (the extracted core with the bias schematic at tt, STOP at seven times within one period) gives on the fifth cut:

| STOP | N0 to N3 (V) | F0 to F3 | Expected |
|---|---|---|---|
| 10.0 ns | 0.04, 1.53, 0.85, 0.10 | 0, 1, 0, 0 | 0, 1, at crossing, 0 |
| 10.4 ns | 0.00, 1.76, 0.23, 1.14 | 1, 1, 0, 1 | 0, 1, 0, 1 |
| 10.8 ns | 1.33, 1.21, 0.02, 1.66 | 1, 0, 0, 1 | 1, 1, 0, 1 |
| 11.2 ns | 1.72, 0.43, 0.85, 1.72 | 1, 0, 0, 1 | 1, 0, at crossing, 1 |
| 11.6 ns | 1.81, 0.05, 1.55, 0.83 | 1, 0, 1, 0 | 1, 0, 1, at crossing |
| 12.0 ns | 0.82, 0.13, 1.77, 0.29 | 0, 0, 1, 0 | at crossing, 0, 1, 0 |
| 12.4 ns | 0.13, 1.20, 1.38, 0.00 | 0, 1, 1, 0 | 0, 1, 1, 0 |

Two decisions are still wrong. Both nodes move fast at that STOP time (N0 leaves 0 V at 10.4 ns and crosses 0.9 V about 180 ps later, and N1 falls from 1.21 V at 10.8 ns to 0.43 V at 11.2 ns). The sampler decides about 150 to 200 ps after the STOP edge, because DIP and DIN, TAIL, CLKB, LT, OP and ON still carry 3 to 10 fF each against the 0.3 to 0.5 fF of the schematic estimates. We checked this on the extracted netlist of the fifth cut at STOP = 10.4 ns. With every coupling of sampler 0 moved to ground, F0 is still wrong, so the load sets the timing now. With the wiring of CLKB, LT, OP and ON halved, or with no wiring on sampler 0, F0 is correct. Removing the wiring of DIP, DIN and TAIL alone does not help. The tile must become shorter before the aperture matches the schematic sampler. The rows are now about 40 um tall for 24 devices, and most of each net is its metal4 line across them.

Runs on the fifth cut:

| Run | Result |
|---|---|
| `signoff run signoff/fine_core.toml --only drc,lvs,pex,faults` | drc, lvs, pex and faults pass, area 4049 um^2 |
| `signoff sim signoff/fine_core.toml ring --corner tt` | period_ns = 2.6166 (lsb 327.1 ps, supply 268.5 uA), against 2.5917 ns on the fourth cut |
| sampler check on the extracted core at tt | five of seven STOP times correct, table above |

## Neighbouring tiles

The resized tile (commit cebdffa) still missed sampler_split at tt (bench bins: 0.139 bin, sampler 2 worst with a 44 ps split against 12.5 ps for the other three). The samplers under stages 1, 3 and 2 sit in neighbouring tiles, so each tile's DIP and OP lines faced the next tile's DIN and ON lines across 2.3 um with nothing between them above the CLKB rows. `signoff extract signoff/fine_core.toml fine_core` gave 0.647 fF from sampler 3's DIP to sampler 2's DIN and 1.083 fF from sampler 3's OP to sampler 2's ON, and the same between samplers 1 and 3. All four samplers fire together, and a sampler's DIP falls at a rate set by its own node, so sampler 2's reference side was pushed by N3, whose level differs between N2's rising and falling crossings. With every coupling between two samplers moved to ground in a copy of the extracted netlist, and a STOP driver added to it, bench bins at tt gave split_bins = 0.050, against 0.139 with the same driver and the coupling in place.

Fix: a VSS line on metal4 runs down each side of every tile, on the tile's edge, so that neighbouring tiles share one. It starts 0.75 um below the node stub's landing and stops 0.8 um above the CLKB lines, which shield the bottom rows themselves, and it is tied to the VSS rail of the second stage. Samplers 0 and 1, which have no neighbour on one side, get the same lines, so that the four tiles stay equal.

| Pair | Commit cebdffa | With the shields |
|---|---|---|
| sampler 3 DIP to sampler 2 DIN | 0.647 fF | 0.364 fF |
| sampler 3 OP to sampler 2 ON | 1.083 fF | 0.339 fF |
| CLKB to CLKB of the next tile | 0.755 fF | 0.755 fF |
| OP / ON total, sampler 0 | 9.2 / 9.7 fF | 10.0 / 10.5 fF |
| DIP / DIN total, sampler 0 | 3.3 / 3.3 fF | 3.6 / 3.7 fF |

The rest of the coupling between neighbours runs on the metal2 and metal3 levels of the rows, below the shield. The CLKB coupling is common to all four samplers and does not move a decision.

split_bins of bench bins (`signoff sim signoff/foyer_chrono.toml bins --corner CORNER --samples 0`), each with the STOP driver of the note "sampler: late aperture on the drawn core" from commit 62802a2 on:

| Corner | cebdffa | 62802a2 | b626b6b |
|---|---|---|---|
| tt | 0.139 | 0.099 | 0.099 |
| slow | | 0.146 | 0.155 |
| fast | | 0.064 | 0.055 |

The CI run on commit a12142d read 0.110 to 0.181 bin over the five corners.

The 62802a2 runs were made on the working copy just before that commit, whose EN line to the driver also crossed N3 (0.05 fF more on N3). At tt the worst sampler is still sampler 2 (rising and falling offsets 31 ps apart), which keeps about half of its old coupling to sampler 3. At slow all four samplers share an offset of their own, which the shields do not touch (note "sampler: late aperture on the drawn core").
