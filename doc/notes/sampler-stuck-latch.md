# sampler: latch stuck near mid-rail

With an input pair of W 1 um and L 1 um, OP and ON hung near 1 V for more than 1 ns with 20 to 30 uA flowing (bench sampler_tb, tt). The long input pair starved the regeneration.

Fix: a wider, shorter input pair (3 um by 0.6 um) and a stronger latch (NMOS 2 um, PMOS 1 um, both L 0.15 um).
