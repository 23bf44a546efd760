# benches: runs too short for a slow ring

The ring, startup and conversion decks stopped 1.75 us after EN, which holds 512 periods only up to 3.4 ns. At ss, -20 C, 1.62 V the ring with the real samplers ran slower than that, so the post-processing stopped with fewer than 511 periods and the conversion deck could not place its photons (signoff run of the whole configuration). The rows then had no figure at that corner instead of a missed one.

Fix: the decks run to 2.25 us, which holds 512 periods up to 3.7 ns, so a period above the 3.2 ns limit is measured and reported as a miss.

## Shorter runs for CI

CI took about 56 minutes on 8 cores against the 30 we aim at, and bench ring alone used a quarter of it. Its runs went to 2.25 us only to average periods 256 to 511. In the twenty runs of bench ring in the CI run on commit a12142d, the mean of periods 33 to 160 differed from the mean of periods 256 to 511 by at most 0.0005% (`ring_waves.txt` of each run, read back with chrono.waves). Bench ring now stops at 1 us and takes its settled period over periods 33 to 160, which 1 us holds up to a 4.2 ns period, so a period over the 3.2 ns limit is still measured and reported as a miss. The first run of bench conversion, which only measures the period and the STOP delay, does the same with its photon at 0.95 us. Bench startup keeps 2.25 us, because its rows judge periods 2 to 511.

We measured the other ways to save time on single runs at tt (ngspice analysis time, one run a core while other runs shared the machine):

| Change | Run | CPU | Figures |
|---|---|---|---|
| ring to 1 us | ring, 85 C, 1.98 V | 238 to 126 s | period 2.59240 to 2.59239 ns |
| KLU solver | same | 126 to 88 s | equal to six digits |
| KLU solver | pdcycle | 356 to 284 s | stop code 163.316 to 163.308 |
| KLU solver | bins | 119 to 118 s | equal |
| 10 ps largest step, 5 ps before | bins | 227 to 119 s | flips within 0.1 ps |
| 10 ps largest step, 5 ps before | aperture | 254 to 131 s | margins within 0.006 bin |
| 50 ps largest step, 20 ps before | ring | 238 to 137 s | period +0.27%, worst period error 0.10 to 0.29% |
| 200 ps step, trtol 1 | pdcycle | 356 to 69 s | decoded code 163 to 162, stop code moved 0.54 LSB |

Every deck now uses KLU, bins and aperture step at most 10 ps, and the ring keeps its 20 ps step, which moves the period by only 0.016% against 10 ps. The larger steps that moved the ring's timing were not taken.

Bench powerdown stays on the default solver: with KLU its transient did not advance in 10 minutes after the operating point (fast corner), where the default solver takes 5 s.
