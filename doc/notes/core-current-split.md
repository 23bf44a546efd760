# fine_core: where its active current goes

Most of fine_core's active current goes to the starved ring. The node buffers and the two clock drivers take the rest. We split it in a copy of bench supply that ran fine_core's schematic at tt, outside CI, with the bench's loads (the routed logic with its wire capacitance, and the aqc and bias schematics). Each group of devices below has its own supply with an ammeter, which carries the group's PMOS sources and wells and the VDD-tied gates of the pass gates (MNT). The figures are the mean from 360 ns to 560 ns, while the ring runs and no photon arrives. The groups add up to fine_core's own ammeter.

| Group | Devices | uA | Share |
|---|---|---|---|
| ring | start cell (MPA1, MPA2, MNA1, MNA2, MNL3), stages 0 to 3 (MPS, MPW, MNW, MNS), EN bypass switches (MPR, MNR), ENB inverter (MPEN, MNEN) | 133.1 | 61.9% |
| N0's node buffer | MPB0/MNB0, pass gate MNT0/MPT0, MPM0/MNM0 | 28.9 | 13.4% |
| buffer copies on N1 to N3 | MPB/MNB, MNT/MPT and MPM/MNM on N1 to N3 | 30.4 | 14.2% |
| clock drivers, with the routed clock pins and wire | MPC0/MNC0 (CLK0), MPD0/MND0 (CLK4) | 22.5 | 10.5% |
| samplers, idle with STOPG low | xsample0 to xsample3 | 0.00 | 0.0% |
| STOP driver | XMDP1, XMDP2, XMDN1, XMDN2, XMDPI, XMDNI | 0.00 | 0.0% |
| fine_core | | 214.9 | 100% |

The ring ran at 1.731 ns in the window (mean of 40 periods from 360 ns).

## Schematic against extracted

The schematic has no wiring, so its ring runs faster. The CI run of commit f3fb465 (bench supply at tt, extracted fine_core) reads a period of 2.528 ns, 46% longer, and fine_core at 211.0 uA, only 1.8% below the schematic. The ring is current-starved, so its current follows the bias and not the period. The switched groups run more often in the schematic but see less capacitance. The ring, N0's buffer and the clock drivers are close to the extracted split in the design note "fine_core: the copies of the node buffer switched an unused inverter" (131.3, 29.6 and 19.2 uA), which the copies' fix did not touch.

The routed logic drew 200.3 uA in this run against 140.4 uA in the CI run, close to the ratio of the ring frequencies. The channel total of this run (480.8 uA) therefore says nothing about the 427 uA row, which is judged on the extracted core.

## What could go

- The copies on N1 to N3 take 30.4 uA (about 10 uA a node) only to balance the node loads. Their first inverter and pass gate still switch every period, and the pass gate drives nothing but its own T node. A fixed gate load in place of the copies would save most of this, but it would not carry the Miller charge of a switching inverter, so bench bins and bench ring would have to be run again.
- The clock drivers follow the logic's clock pins and wire, so they only drop with a smaller clock load in the logic.
- The ring's current is the starving current that centres the period, and the samplers and the STOP driver draw nothing while no photon arrives.

## Running it

The copy must use the Sparse solver. An earlier copy with KLU, as in the bench, on the schematic from before the copies' fix failed Newton every few points while EN was still low, and it had reached 182 ns after 2.5 CPU hours when we stopped it. With Sparse the whole 570 ns took 15 CPU minutes.
