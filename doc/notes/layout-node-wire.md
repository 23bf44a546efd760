# layout: node wiring far above its estimate

The first extracted fine_core ran at a period of 4.86 ns at tt (bench ring of the fine_core configuration, `signoff sim signoff/fine_core.toml ring --corner tt`, mean of periods 200 to 390 read from its waves), against 2.48 ns for the schematics at tt, 1.8 V, 27 C (bench ring, `signoff sim signoff/foyer_chrono.toml ring --corner tt --at vdd=1.8 --at temp=27`). The extracted run held only 398 periods, so it gave no lsb figure. The window is 1.957 to 3.2 ns.

Each ring node carries about 24 fF of extracted wiring, against the 5 fF (3 fF in the ring, 2 fF in fine_core) that the schematics estimate. The largest parts are:
- the node track, which spans the whole row so that every node sees the same wire, and its neighbours at 0.4 um spacing (about 5 fF to the next node track, and 4.8 fF from N0 to the EN track);
- the stub from the ring band through the buffer row to the sampler, about 30 um of metal2;
- the sampler input, which runs about 30 um in metal4 beside the STOP line to the input pair in the fourth row of the tile (about 2 fF to STOP).

Not fixed yet. Shorter node tracks with static shields, the input pair next to the stub and the node buffer beside its stage can remove part of it, but if the period scales with node capacitance the two runs put the device load near 15 fF a node, and the ring then stays in the window at tt only with at most about 8 fF of wire, so the stage current or the node load must be revisited together with the layout.
