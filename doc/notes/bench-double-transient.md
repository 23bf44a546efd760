# benches: transient run twice

In batch mode ngspice ran the deck's .tran card and then the control block's run, so the deck took twice as long and its .meas lines failed on the second pass.

Fix: every deck runs its transient from the control block only and prints its figures from there.
