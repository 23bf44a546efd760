# aqc: a 3 ns REC barely armed at slow

At ss, 1.62 V, -20 C, STOP fell 2.63 ns into a 3 ns REC, because the sense node recharged only through the weak pull-up (bench aqc_tb). If STOP is still high when REC ends, the quench returns and the SPAD is never armed.

Fix: a PMOS gated by rec_n bypasses the long pull-up during REC, the quench NAND has a 1 um PMOS, the keeper length went from 4 to 2 um and the reset NMOS from 1 to 2 um. Arming now takes at most 1.08 ns.
