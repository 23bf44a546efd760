# bias: period followed the poly resistor's corner

The supply branch of the first cut was a single res_high_po resistor (L 145 um) from VDD into the VBN diode, carrying about 6 of the diode's 16 uA. The kit gives that resistor 325 Ohm per square, +45 at res high and -48 at res low, so its corner moved the period by about 13% between res high and res low. At ff, 85 C, 1.98 V with res and cap high the period was 3.215 ns and the LSB 401.9 ps (crossing runs of bench ring). A smaller share does not help, because the supply term then grows.

At a fixed diode current the ring alone is slower at ff, hot and high supply (its node has to slew further before the next stage switches). In a quick 560 ns copy of bench ring the product of period and diode current over VDD ran from 20.7 at ss, -20 C, 1.98 V to 28.4 at ff, 85 C, 1.98 V, so the bias current must rise with VDD and, where it can, with a falling threshold.

Fix: the lone resistor became a divider of seven equal units (L 32.5 um each), four from VDD through MPRS to VBN and three from VBN to VSS. Its Thevenin source is 3/7 of VDD, 0.77 V at 1.8 V, close to VBN, so at 1.8 V the divider adds almost nothing to IREF and the poly corner only scales the deviation. Above and below 1.8 V the diode current moves with VDD by 1/(4 units), about 7 uA/V, and it rises by 1/(12/7 units), about 16 uA per volt of VBN drop, where the threshold falls at ff and hot. The diode current is about 10 uA at tt, so MN0 went from 2 to 1.2 um to keep the stage current.

The period is set by the width of MN0. The stage currents scale with 1/W, and the period moves about 0.85% for each 1% of width (1.1 to 1.2 um took the quick copy from 2.32 to 2.50 ns at tt), so MN0 is the knob to recentre the period when the node load changes.
