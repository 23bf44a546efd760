# sampler: slow decision at the slow corner

At ss, 1.62 V, -20 C, the input common mode of 0.81 V left little overdrive for the first cut's NMOS pair (nfet_01v8, L 0.6 um). The sampler took 1.27 ns to decide a 10 mV input and its metastability time constant was 123 ps (bench sampler_tb). A 1 ns clock-high phase in the bench was shorter than that, so the first slow run failed, and in the channel the decision followed the node for hundreds of picoseconds after STOP: F0 flipped for a STOP 457 ps before N0's rising crossing but 172 ps before its falling one.

Fix in the bench: the clock period is 4 ns.

Fix in the circuit: a double-tail sampler with a low-threshold pair (nfet_01v8_lvt, W 1 um, L 0.15 um) and low-threshold latch NMOS. In bench bins the flip offsets of one sampler's rising and falling edges now differ by at most 0.067 bin over the five corners with nominal devices, and the common delay from STOP to the sampling instant is about 100 ps at slow, 48 ps at tt and 27 ps at fast.
