# sampler: decisions repeated the previous one

With OP and ON on the upper NMOS of the SR latch's NAND gates, a 10 mV input resolved the wrong way (bench sampler_tb, tt). The gate load then depends on the state of F, so the side that stayed high last time carried more capacitance and the last decision repeated.

Fix: OP and ON drive the lower NMOS of each NAND, whose load does not change with F. The hysteresis is now -0.2 mV at tt.

The double-tail sampler resets OP and ON low, so the SR latch is now a NOR pair. The same rule holds there: OP and ON drive the PMOS whose source is at VDD, and its channel does not change with F.
