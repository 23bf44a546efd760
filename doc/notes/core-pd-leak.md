# fine_core: power-down share grew with the resized sampler

Bench powerdown at fast (ff, 1.98 V, 85 C, one ammeter a block) read 3.43 uA with the first drawn samplers, of which fine_core drew 2.89 uA and the bias 0.31 uA. After the sampler's latch PMOS went to 2 um and its clock inverter to 3 um and 1.5 um for the drawn wire, the same bench read 3.93 uA, with fine_core at 3.40 uA and the bias unchanged (the CI run on commit a12142d). The specification's limit of 5 uA holds, but our own target of 3.5 uA is missed.

STOP stays high through power-down, so every sampler holds a decision with its latch tail on, and the wider devices leak more. The other large share is the ring's rest state: the bypass PMOS holds P0 and P2 at VDD, so the off low-threshold switches of the two low nodes leak about 0.9 uA each at fast (bench powerdown breakdown of the first drawn core).

## Fix

The samplers are now clocked by fine_core's own STOP driver, STOP AND EN (note "sampler: late aperture on the drawn core"). EN is low in power-down, so every sampler sits in reset with both tails off, and the NOR latch keeps F.

With a 20 um inverter PMOS of standard threshold the same bench read 4.29 uA at fast, with fine_core at 3.75 uA (commit 62802a2, `signoff sim signoff/foyer_chrono.toml powerdown --corner fast`). That PMOS is off through power-down and leaked 0.88 uA at ff, 85 C, 1.98 V. With it removed from a copy of the extracted netlist fine_core drew 2.93 uA, and with it made hvt the same copy gave the same 2.93 uA. The inverter PMOS is therefore hvt (28 um, to keep the STOP delay at slow).

| Run | pd_ua | fine_core | bias | aqc |
|---|---|---|---|---|
| CI run, commit a12142d | 3.93 | 3.40 | 0.31 | |
| commit 62802a2, standard-threshold inverter | 4.29 | 3.75 | 0.31 | 0.21 |
| commit b626b6b | 3.41 | 2.88 | 0.31 | 0.21 |

The two rows of this change are `signoff sim signoff/foyer_chrono.toml powerdown --corner fast` on their commits. Our own target of 3.5 uA is met with 0.09 uA to spare.

The ring's rest state still leaks through the off switches of the two low nodes. Gating the bypass PMOS with PD would leave the high nodes floating in power-down, which the rest state must not do.
