# sampler: ring nodes kicked above VDD when STOP falls

In the first cut, N1 and N3 (resting high while EN is low) rose to 2.25 V for about 1 ns at ff, 1.98 V, 85 C when REC dropped STOP. The 1.8 um^2 input pair of each StrongARM released its channel charge into the node as its tail was pulled back up, and the 0.42 um bypass switches of the rest state restore the node only slowly.

Fix: the input pair of the double-tail sampler is 0.15 um^2. With EN low and a STOP pulse from 2 ns to 6 ns at fast, N1 and N3 now move from 1.98 V to at most 2.017 V when STOP falls and down to 1.930 V when it rises (a copy of the bins deck with EN held low and that STOP pulse). The excursion is far below a junction's forward voltage, and it happens before EN, while the bypass switches hold the rest state.
