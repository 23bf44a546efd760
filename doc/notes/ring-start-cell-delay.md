# ring: start cell slow on N0's fall

The start cell delayed N0's fall by 15 to 25%, because the NAND's PMOS pull-up is slow on a slowly falling N3 (bench ring, tt).

Fix: the start cell's own starving devices are trimmed to NMOS 4.3 um and PMOS 15.5 um, against 3.7 and 13.9 um in the inverting cells. Bins 3 and 7 are then 1.04 and 1.00 of T/8 at tt.
