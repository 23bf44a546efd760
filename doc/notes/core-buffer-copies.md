# fine_core: the copies of the node buffer switched an unused inverter

With the routed logic and the parity tree off the LFSR, bench supply read 432.2 uA at tt (fine_core 225.9, logic 140.7, bias 55.5, reference 10.1 uA), over the project's 427 uA. Each ring node carries one node buffer, so that N0, which feeds the clock drivers, and N1 to N3 see the same load. On N1 to N3 the buffer's second inverter (MPM, MNM) drove only its own drain, yet it switched rail to rail every period.

A copy of bench supply at tt with one ammeter on each group of fine_core's PMOS (extracted core, ngspice outside CI, before the fix) split its 225.8 uA as follows:

| Group | uA |
|---|---|
| ring (start cell and the four stages with their bypass switches) | 131.3 |
| clock drivers of CLK0 and CLK4, with the routed clock load | 19.2 |
| N0's node buffer, first inverter (into the pass gate and the CLK0 driver) and second inverter (into the CLK4 driver) | 18.6 and 11.0 |
| copies on N1 to N3, first inverters | 34.9 |
| copies on N1 to N3, second inverters | 10.8 |
| samplers and STOP driver, idle with STOPG low | 0.003 |

Fix: the copies on N1 to N3 keep the inverter's gates as B's load and take its drains to the rails, in the schematic (xschem/ring.sch) and in the drawn core, where the drains are strapped to the rails like the sources. N0's buffer is unchanged. The input inverter B still switches on every node, so each node keeps its own gate load and Miller charge.

Bench supply then read 417.0 uA at tt, fine_core 211.0 uA (-14.9 uA), with the settled period 2.5280 ns against 2.5263 ns before (`signoff sim` of bench supply at tt on a copy of the tree with the redrawn core, extracted). LVS matched on the redrawn core (`signoff extract`).
