# benches: runs too short for a slow ring

The ring, startup and conversion decks stopped 1.75 us after EN, which holds 512 periods only up to 3.4 ns. At ss, -20 C, 1.62 V the ring with the real samplers ran slower than that, so the post-processing stopped with fewer than 511 periods and the conversion deck could not place its photons (signoff run of the whole configuration). The rows then had no figure at that corner instead of a missed one.

Fix: the decks run to 2.25 us, which holds 512 periods up to 3.7 ns, so a period above the 3.2 ns limit is measured and reported as a miss.
