# benches: power-down current read before the channel settled

Bench powerdown averaged the supply current from 200 to 400 ns and read 47.6 uA at fast (signoff run on a fresh clone). The operating point that the run starts from is not the settled power-down state. The current stays near 143 uA until about 270 ns, steps down and then decays over microseconds. Which node holds it there was not traced. The supply current also alternates sign from one time step to the next, so only its average means anything.

Fix: the bench runs for 3 us and averages from 2 to 3 us, where a hand run of the same deck read 4.3 uA. The current is still falling slowly there, so the settled value is likely lower.
