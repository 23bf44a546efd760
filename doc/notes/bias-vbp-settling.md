# bias: VBP not settled at EN at the slow cold corner

At ss, -20 C, 1.62 V the PMOS diode needs a source-gate voltage of about 1.17 V, and the 10 uA branch slews about 1.3 pF only once VBN is up. VBP was 290 mV off its settled value when EN rose (bench ring, quick 500 ns copy).

Fix: the VBP branch carries the full diode current (NMOS 2 um, PMOS diode 6 um, both L 0.5 um), and a supply-referenced branch speeds up VBN. VBP is within 0.4 mV of its settled value at EN at all twelve combinations of the quick copy.
