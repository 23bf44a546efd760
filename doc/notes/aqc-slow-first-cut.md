# aqc: slow STOP edge in the first cut

The first cut put STOP 0.67 ns after the photon with a 97 ps rise at tt (bench aqc_tb). The keeper's gate (W 0.42, L 4, about 14 fF) loaded the sense node, and the last stage had a 5 um PMOS.

Fix: the keeper is now gated from quench_n instead of the sense node, the trip NMOS is a 2 um low-Vt device and the final PMOS is 10 um. STOP now follows the photon by 0.34 ns with a 56 ps rise at tt.
