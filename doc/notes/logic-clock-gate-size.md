# logic: clock gate size and the active current

A dlclkp_4 clock gate, chosen while the counter's paths still failed at slow, raised the supply bench to 451.4 uA at tt against the 450 uA limit (bench supply at tt, `signoff sim`). The same netlist with dlclkp_1 reads 443.6 uA (bench supply in the CI run of 7be3889), and the logic before EARLY, the integrated gate and the registered OVF compare read 433.3 uA.

Fix: once the flow's mapping was mended (note "flow: setup at the slow library"), dlclkp_1 closes timing with 0.18 ns at slow, so the gate is back at size 1. Size 2 gave 0.16 ns. The 10.3 uA that EARLY, at_last and the integrated gate add leave 6.4 uA of headroom, less than the 5% margin that the active current still has to win back with the routed clock network.
