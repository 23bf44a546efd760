# bias: start-up kick on VBP

With a 1 um^2 PMOS dummy, the period mean of VBP moved 1.9 to 3.8 mV over periods 2 to 7 after EN (bench ring, tt). The dummy was too small to give back the charge that the ring's starving devices take when they leave triode.

Fix: the PMOS dummy is 4 um by 2 um. Each dummy is saturated before EN and its drain is pulled to its own rail at EN. The deviation over periods 2 to 7 is then 0.17 mV on VBP and 0.23 mV on VBN at tt.
