# sampler: F undecided after 1 ns at the slow corner

The double-tail latch resets its outputs low, so the SR latch behind it became a NOR pair. With 0.42 um PMOS in the NOR stacks, F was still at 0.2 to 0.7 of VDD 1 ns after STOP for the STOP times closest to a flip at ss, 1.62 V, -20 C (bench bins, quick copy), and the bisection could not read the decision.

Fix: the NOR PMOS are 1 um wide, and every bisection run of bench bins lasts 2 ns after STOP. A level of F within 0.3 VDD of mid-rail at the end of a run fails the bench.

## Undecided runs at the balance point

Failing the bench on an undecided F turned out to be wrong. A bisection converges on the sampler's balance point, so its last runs can sit within a picosecond of the flip, where F takes longer than any run to decide. The CI run of commit 56792ae gave no sampler_split or bin_error value at slow_rc and in three of ten mismatch draws at slow for that reason.

Fix: an undecided run is bracketed by the decided runs around it, and the flip is the midpoint of the last early and the first late decided run. The number of undecided runs and the longest decision time are figures (undecided_runs, longest_decision_ps). A coarse scan of the period comes before the bisection and fails on more than one transition, as does a search that never sees both decisions or an undecided run outside the bracket. Bench bins at slow_rc (`signoff sim signoff/foyer_chrono.toml bins --corner slow_rc`) now gives every figure: split_bins 0.139, bin_error_pct 12.5, longest decision 1113 ps, no undecided run.
