# fine_core: the copies of the node buffer switched an unused inverter

With the routed logic and the parity tree off the LFSR, bench supply read 432.2 uA at tt (fine_core 225.9, logic 140.7, bias 55.5, reference 10.1 uA), over the project's 427 uA. Each ring node carries one node buffer, so that N0, which feeds the clock drivers, and N1 to N3 see the same load. On N1 to N3 the buffer's second inverter (MPM, MNM) drove only its own drain, yet it switched rail to rail every period.

Fix: the copies on N1 to N3 keep the inverter's gates as B's load and take its drains to the rails, in the schematic (xschem/ring.sch) and in the drawn core, where the drains are strapped to the rails like the sources. N0's buffer is unchanged. The input inverter B still switches on every node, so each node keeps its own gate load and Miller charge.

Bench supply then read 417.0 uA at tt, fine_core 211.0 uA (-14.9 uA), with the settled period 2.5280 ns against 2.5263 ns before (`signoff sim` of bench supply at tt on a copy of the tree with the redrawn core, extracted). LVS matched on the redrawn core (`signoff extract`).
