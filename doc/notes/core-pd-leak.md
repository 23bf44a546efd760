# fine_core: power-down share grew with the resized sampler

Bench powerdown at fast (ff, 1.98 V, 85 C, one ammeter a block) read 3.43 uA with the first drawn samplers, of which fine_core drew 2.89 uA and the bias 0.31 uA. After the sampler's latch PMOS went to 2 um and its clock inverter to 3 um and 1.5 um for the drawn wire, the same bench read 3.93 uA, with fine_core at 3.40 uA and the bias unchanged (the CI run on commit a12142d). The specification's limit of 5 uA holds, but our own target of 3.5 uA is missed.

STOP stays high through power-down, so every sampler holds a decision with its latch tail on, and the wider devices leak more. The other large share is the ring's rest state: the bypass PMOS holds P0 and P2 at VDD, so the off low-threshold switches of the two low nodes leak about 0.9 uA each at fast (bench powerdown breakdown of the first drawn core).

Not fixed yet. Gating the samplers' latch tail with PD, or letting the aqc drop STOP in power-down, would remove the sampler share. Gating the bypass PMOS with PD would leave the high nodes floating in power-down, which the rest state must not do.
