# model: EN falling on a clock edge

The first cut of ring_edges in the reference model gave CLK4 an extra rising edge when EN fell exactly on a CLK0 rise, and dropped the CLK4 edge when EN fell exactly on a natural CLK4 rise, so the model's CLK0 was left high. The logic testbench's vector writer found it, because its CLK0 and CLK4 events no longer alternated.

Fix: an early CLK4 edge is added only when CLK0 is high at EN's fall, which is 0 < t mod T <= T/2. The vector writer still refuses a gate whose EN falls on a clock edge, since that is a race in the circuit, and offsets its EN cuts by 1 ps.
