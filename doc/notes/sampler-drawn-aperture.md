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
