# aqc: an NMOS alone cannot quench

An NMOS quench is a source follower on IN. It stops near VDD minus its body-affected threshold, about 1.0 V at 1.62 V, which is below the excess bias of 1.2 V, so the avalanche would not stop and the trip inverter's PMOS would stay partly on. This was found by hand analysis. An NMOS-only version was not simulated.

Fix: a PMOS quench in parallel with the NMOS takes IN to VDD. IN after the quench equals VDD at every corner of bench aqc_tb.
