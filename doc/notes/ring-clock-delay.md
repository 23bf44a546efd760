# ring: slow clock buffers

CLK0 and CLK4 follow their N0 crossings by 217 and 263 ps at tt and by up to 373 and 453 ps over the twelve combinations (bench ring). The node is slow around mid-rail, 2 to 3 mV/ps after the charge-sharing step, and a standard first stage switches late. A low-threshold NMOS in the first stage and a smaller pass gate brought the delays down from 250 to 330 ps at tt.

Not fixed. The delay shifts the S0 and S4 apertures against the fine code. The decoder tolerates 2 bins, and the plan allows 1 bin for clock tree and flop together, so these delays must be measured into the model before the apertures can be judged.
