# benches: bisection in the bins deck moved one way only

The first bins deck compared F with `let late = (fend > vhalf) ...`. Inside an ngspice control block `>` redirects the output of the command to a file (here a file named after the right-hand side), so the comparison never ran and every step of the bisection took the same branch (bench bins, tt).

Fix: comparisons in the control block use `gt`, `lt` and `eq`. The post-processing also fails a boundary whose search never saw both decisions.

The first aperture deck made the same slip (`let early = level > $half`) and every search ran to one end of its interval; it uses `gt` and `lt` too.
