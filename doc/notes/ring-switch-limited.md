# ring: stages limited by their switches at cold and low supply

The standard PMOS switch has a threshold of about 1 V at ss, -20 C. The stage reached its starved current only late in its input swing, so the slews were limited by the switches and the period rose as the supply fell, to 5.7 ns at ss, -20 C, 1.62 V (bench ring).

Fix: low-threshold switches, 3 um wide (NMOS L 0.15 um, PMOS L 0.35 um). Going from 1 to 3 um roughly halved the excess at ss cold. The period at that combination is now 3.05 ns.
