# sampler: offset spread above budget

A 10-sample mismatch run at tt (bench sampler_tb) gave an offset sigma of 5.8 mV and a mean of 4.5 mV, against the plan's budget of 5 mV sigma. Threshold mismatch alone predicts about 3.7 mV, so the kit's other mismatch parameters are the likely cause, which has not been checked. The systematic part (4.4 mV at tt, 11.7 mV at fast) comes from kickback onto IN, which has a far higher impedance than REF.

Not fixed yet. More input-pair area (about 3.6 um^2) would cost 6 to 7 fF on each ring node.
