# sampler: StrongARM decision followed the node at the slow corner

A StrongARM with a low-threshold NMOS pair (W 1 um, L 0.15 um) and its tail precharged to VDD still decided late at ss, 1.62 V, -20 C. With STOP about 340 ps before N0's rising crossing, OP and ON both sagged for more than 500 ps while the node rose through VREF, and in the bisection runs closest to the flip F ended near 1.0 V (bench bins, quick copy with the internal nodes saved). The latch of a StrongARM draws its regeneration current through the input pair, so the node keeps steering the latch long after STOP.

Fix: a double-tail sampler. The input stage only discharges DIP and DIN, and the latch runs from its own PMOS tail on the inverted clock, so once DIP and DIN have fallen the node has no path into the decision.
