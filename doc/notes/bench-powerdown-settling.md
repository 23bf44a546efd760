# benches: power-down current read before the channel settled

Bench powerdown averaged the supply current from 200 to 400 ns and read 47.6 uA at fast (signoff run on a fresh clone). The current is about 143 uA from the start of the run until a latch left mid-rail by the operating point flips near 270 ns, and it then decays over microseconds. The supply current also alternates sign from one time step to the next (trapezoidal ringing on the 1 Ohm supply), so only its average means anything.

Fix: the bench runs for 3 us and averages from 2 to 3 us, where a hand run of the same deck read 4.3 uA. The current is still falling slowly there, so the figure is an upper bound on the settled value.
