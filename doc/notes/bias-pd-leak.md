# bias: power-down current rose with the PMOS input switch

In power-down the bench's IREF source pushes the IREF node above VDD, and the new PMOS input switch then leaks into VBN. The idle current of bias and fine_core in bench ring rose from 2.9 to 3.8 uA at ff, 85 C, 1.98 V, and from almost nothing to 2.5 uA at tt, -20 C, 1.62 V. That figure is taken 2 to 9 ns into the run, before the channel has settled, so it only compares the two designs. The settled power-down current of the whole channel is 4.30 uA at fast (bench powerdown, CI run on commit ae36a88).

Not fixed yet. A stronger park switch that holds IREF at VDD is the likely remedy. The channel's power-down row is measured by bench powerdown.
