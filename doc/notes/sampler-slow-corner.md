# sampler: slow decision at the slow corner

At ss, 1.62 V, -20 C, the input common mode of 0.81 V leaves little overdrive for the NMOS pair. The sampler takes 1.27 ns to decide a 10 mV input and its metastability time constant is 123 ps (bench sampler_tb). A 1 ns clock-high phase in the bench was shorter than that, so the first slow run failed.

Fix in the bench: the clock period is 4 ns. The circuit is not changed yet. F is read hundreds of nanoseconds after STOP, so the decision time does not limit the frame, but the time constant enters the model's metastability window. A double-tail comparator or an input stage that does not stack under the latch is the likely remedy.
