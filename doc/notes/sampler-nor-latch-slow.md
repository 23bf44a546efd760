# sampler: F undecided after 1 ns at the slow corner

The double-tail latch resets its outputs low, so the SR latch behind it became a NOR pair. With 0.42 um PMOS in the NOR stacks, F was still at 0.2 to 0.7 of VDD 1 ns after STOP for the STOP times closest to a flip at ss, 1.62 V, -20 C (bench bins, quick copy), and the bisection could not read the decision.

Fix: the NOR PMOS are 1 um wide, and every bisection run of bench bins lasts 2 ns after STOP. A level of F within 0.3 VDD of mid-rail at the end of a run fails the bench.
