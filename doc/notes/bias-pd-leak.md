# bias: power-down current rose with the PMOS input switch

In power-down the bench's IREF source pushes the IREF node above VDD, and the PMOS input switch then leaks into VBN. The idle current of bias and fine_core in bench ring rose from 2.9 to 3.8 uA at ff, 85 C, 1.98 V, and from almost nothing to 2.5 uA at tt, -20 C, 1.62 V. That figure is taken 2 to 9 ns into the run, before the channel has settled, so it only compares the two designs.

With one ammeter a block, bench powerdown at fast read 4.30 uA, of which the bias drew 1.42 uA. The park switch (lvt, W 1 um) held IREF 39 mV above VDD, and the lvt input half (W 2 um, L 0.35 um) passed 1.33 uA from there into VBN and its pull-down.

Fix: the park switch is 2 um wide, and the input half is two lvt devices of 4 um in series, which keeps its on-resistance at 1.62 V and -20 C. The bias then draws 0.31 uA and the channel 3.19 uA at fast (bench powerdown). The period at ss, -20 C, 1.62 V did not move (a quick 560 ns copy of bench ring, 2.508 ns with res high and 2.686 ns with res low, before and after).

The wider park switch also leaks more into the IREF node while it is off, which adds to the reference at ff and 85 C. At ff, 85 C, 1.98 V with res and cap high the period went from 2.81 ns (bench ring at fast_rc, before) to 2.77 ns (make crossings, after).
