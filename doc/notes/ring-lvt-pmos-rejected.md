# ring: low-threshold PMOS for the mirror rejected

Low-threshold PMOS devices for the VBP diode and the starving PMOS were tried to gain headroom. At ss, -20 C, 1.62 V the period became slower (3.48 ns) and the VBP deviation over periods 2 to 7 rose to 2.5 mV (bench ring), so the standard devices were kept.
