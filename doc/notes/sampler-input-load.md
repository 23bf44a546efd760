# sampler: ring period fell with the smaller input pair

With the 0.15 um^2 low-threshold pair and no other load, the sampler's input capacitance fell from 4.07 fF to 0.67 fF (bench sampler_tb, tt), and the ring period at tt fell from 2.49 ns to 2.14 ns in the third period after EN (bench bins, quick copy). The bias block centres the period with the first cut's node load, so that drop would have moved every corner toward the 1.957 ns floor.

Fix: a gate load on IN, an NMOS with source and drain at VSS and a PMOS with source and drain at VDD (each W 0.9 um, L 0.3 um). Both stay tied to the rails, so the load depends only on the node voltage and never on time. The third period is now 2.50 ns at tt and 2.41 ns at slow, against 2.49 ns and 2.44 ns with the first cut.

Later the drawn core put about 10 fF of wire on every ring node against the 5 fF estimate, and the wiring of the starving devices slowed the ring further (layout-node-wire.md). The gate load then only cost speed, so MCN and MCP were taken out again and the period is centred by the bias on the extracted core.
