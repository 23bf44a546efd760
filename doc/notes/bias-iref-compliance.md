# bias: IREF input lost compliance at low supply and cold

At ss, -20 C, 1.62 V the NMOS input switch of the mirror had 0.82 V of gate drive and about 0.8 V of body bias, so it could not pass 10 uA. The IREF node rose to 2.25 V, above VDD, the park PMOS conducted backwards and returned most of IREF to the supply. The mirror diode carried 9.1 uA instead of about 15 uA and the ring period exceeded 3.4 ns with the real samplers in place (signoff run, bench ring).

Fix: a low-threshold PMOS (W 2 um, L 0.35 um, gate PD) beside the NMOS makes the input a pass gate, which holds the IREF node near 0.9 V. The period at that combination fell to 2.44 ns.
