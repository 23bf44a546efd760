# supply: the routed logic's wire and the parity tree on the running LFSR

Bench supply simulated the synthesised netlist without its routed wire and read 443.4 uA at tt. Once it simulated the routed cells with OpenRCX's capacitance on every net (flow/routed_spice.py) it read 500.8 uA, 50.8 uA over the 450 uA limit. The block ammeters put the rise in the logic (153.9 to 205.9 uA) and in fine_core's clock drivers (223.9 to 229.2 uA), while bias (55.5 uA), the reference (10.1 uA) and aqc (3 nA) stayed. Both runs were `signoff sim` of bench supply at tt on the same tree, one with each logic netlist.

Cause: the read-out register's parity bit was an XOR tree over the payload, and the payload holds the LFSR, so the tree and its routed nets toggled with the counter on every ring period. The routed block carries 198 fF of wire in all. A copy of the routed logic with one ammeter a cell, clocked at 2.5 ns by ideal sources (ngspice outside CI), drew 201.2 uA, against 152.6 uA for the synthesised netlist.

Fix:
- The parity bit is formed from the loaded register on the first shift after SLOAD and enters at bit 1, so it still leaves last and the frame is unchanged (logic bench, 1097 frames on the RTL and the kit-cell netlist, no failure). The tree now sees the register, which holds still during a gate. Bench supply then read 435.4 uA (logic 144.0, fine_core 225.9).
- Timing repair no longer adds buffers. Its one rebuffer on an LFSR bit drew 3.25 uA in the per-cell copy, and the slow library's setup slack stayed at 0.205 ns without it.

In the per-cell copy the remaining 140.9 uA are the clock gate driving the gated clock net (26.5 uA for 13.7 fF of wire and 11 clock pins), the nine LFSR flops (7.0 to 8.5 uA each), W (10.8 uA), the four synchronisers (3.75 uA each, the clock alone), at_last and OVF (3.7 uA each) and the compare (about 7 uA). Every one of these is clocked or toggled by the count itself.
