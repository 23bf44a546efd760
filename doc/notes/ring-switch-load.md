# ring: wider switches unbalanced the bins

A 4 um low-threshold PMOS switch at L 0.35 um added about 10 fF to each node and left N3, which drives the start cell's NAND, lighter than the other nodes. The bins spread from 0.5 to 1.35 of T/8 (bench ring).

Fix: 3 um switches, NAND inputs with the same low-threshold gate as a stage switch, the NAND's N3 NMOS halved to centre its threshold, and an extra 1.5 um gate load on N3 to restore its capacitance.
