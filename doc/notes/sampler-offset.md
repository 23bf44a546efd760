# sampler: offset spread above budget

A 10-sample mismatch run of the first cut at tt (bench sampler_tb) gave an offset sigma of 5.8 mV and a mean of 4.5 mV, against the plan's budget of 5 mV sigma. Threshold mismatch alone predicts about 3.7 mV, so the kit's other mismatch parameters are the likely cause, which has not been checked. The systematic part (4.4 mV at tt, 11.7 mV at fast) comes from kickback onto IN, which has a far higher impedance than REF.

The double-tail sampler trades offset for channel charge. Its input pair is 0.15 um^2 (nfet_01v8_lvt, W 1 um, L 0.15 um), and the latch's input devices (MXP, MXN) add their own offset, divided only by the small gain of the input stage. Two mismatch draws at slow (bench bins, four samplers each) moved the offsets by 5 to 46 mV from their nominal values, about 20 mV rms, which is 7.5 ps or 0.025 bin at the node's slew of 2.7 mV/ps. That is inside the 0.05 bin offset budget of the sampler decision but four times the plan's 5 mV. The nominal offset is -11 to -15 mV at slow and +22 to +27 mV at fast_rc, from the pair's charge at STOP.

Not fixed yet. A larger pair or larger MXP and MXN would cut the spread, at the cost of input capacitance on the ring node.
