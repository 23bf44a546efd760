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

## A 20 ps step for the flip search

The model runs the flip search of bench bins once a corner and sample, 25 runs in CI, and its run was budgeted at 150 CPU s. With the largest step at 10 ps the search alone took 119 s at tt. At 20 ps it took 80 s on the same extracted core at tt (ngspice analysis time, copies of the model's bins deck run one after the other). Five flips moved by less than 0.2 ps. Three falling flips (N1, N3 and N0 falling) moved by 4.9 to 5.1 ps, which is one step of the bisection, so some of those runs fell on the other side of the flip. bin_error_pct read 10.929 and 10.929 %, split_bins 0.1023 and 0.1017 bin, the S0 and S4 flips moved by less than 0.02 ps and tau by 1 ps. The search now takes its steps at 20 ps at most.

## A step limit only while the ring runs

Each of the six start-up conversions of bench conversion ran 620 ns at a 20 ps largest step, while the ring runs only during the 90 ns gate. The 300 ns from PD release to EN and the read-out after it took most of the 31,760 steps a conversion. A flat PULSE source (Vgrid, into 1 MOhm) now puts a breakpoint every 37.5 ps from 309 ns to 2 ns after EN's fall, and the transients take a 1 ns largest step. After a breakpoint ngspice restarts the step at a tenth of the spacing and at most doubles it, so no step inside the window exceeds 20 ps (19.98 to 20.00 ps at every corner), and about 1,400 steps fall outside it. On the same deck at tt, run under the same load, a conversion went from 41.5 to 19.8 CPU s and the bench from 341.7 to 212.4 s, with equal codes, the period equal to every printed digit and error_lsb within 0.0001 LSB. The first run keeps its 20 ps step throughout, since it measures the settled period.

## The same step limit in benches pdcycle and frame

Bench pdcycle held its 20 ps step through the 3 us of power-down, where nothing switches. It now takes Vgrid breakpoints 37.5 ps apart in two windows: from the start to 155 ns, 5 ns after EN falls inside the power-down, and from 3.099 us, 1 ns before PD's release, to 3.522 us, 2 ns after the second gate. The release and the 300 ns before EN stay inside, so a runt on CLK0 or CLK4 cannot be stepped over. The power-down and the read-out take steps up to 1 ns. The read-out is logic and the SDO bridge, and with it outside a window the 18 bits read the same and every SDO edge moved by less than 0.03 ns.

Inside a window the steps average 8.4 ps rather than 19.6 ps, because every breakpoint restarts the step at a tenth of the spacing and at first order. The ring runs faster as a result. Its period in the second gate at tt went from 2526.19 ps to 2524.90 ps, against 2525.33 ps in a run at a flat 10 ps step. The stop code moved by 0.08 LSB and lies closer to the 10 ps run than before.

| Figure | tt, 20 ps | tt, windows | tt, 10 ps | slow, 20 ps | slow, windows |
|---|---|---|---|---|---|
| clock_edges_before_en | 0 | 0 | 0 | 0 | 0 |
| code | 162 | 162 | 162 | 160 | 160 |
| stop_code | 162.443 | 162.523 | 162.497 | 159.506 | 159.569 |
| error_lsb | 0.057 | 0.023 | 0.003 | 0.994 | 0.931 |
| rest_errors | 0 | 0 | 0 | 0 | 0 |
| node_overshoot_mv | 86.81 | 86.57 | 87.55 | 155.79 | 155.82 |
| timepoints | 187,715 | 73,063 | 373,407 | 187,371 | 72,769 |
| cpu_s | 227.7 | 175.3 | 742.1 | 563.4 | 234.8 |

Each column is one `signoff sim` run of bench pdcycle with aqc and bias as schematics. Two runs shared the 8 cores most of the time, so the CPU times carry some load. The saving is larger at slow, where the 20 ps deck took 2.5 times its CPU time at tt for the same number of timepoints.

Bench frame keeps its 20 ps step throughout. Its ring runs from 310 ns to 1.11 us, 60% of the run, and with a window from 309 ns to 1.112 us the run at tt took 99,760 timepoints and 183.2 CPU s against 69,509 and 127.2 s. Over the 297 periods before STOP the faster ring also moved the stop code from 2375.26 to 2376.42 and the decoded code from 2375 to 2376 (error_lsb 0.238 to 0.084). A flat 10 ps step gave code 2376, stop code 2376.02 and error_lsb 0.481 in 505.0 CPU s. The deep conversion of this bench thus depends on the step by about 1 LSB in the stop code and 0.4 LSB in error_lsb.
