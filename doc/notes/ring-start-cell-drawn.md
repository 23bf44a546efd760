# ring: start cell unbalanced on the drawn core

Bench bins on the extracted core (CI run on commit a12142d) puts most of the bin error in bins 3 and 7, the two bins that end on an N0 edge. Bin 7 (N3 rising to N0 rising) is short and bin 3 (N3 falling to N0 falling) is long at every corner:

| Corner | bin 3 | bin 7 | T/8 | bin_error_pct |
|---|---|---|---|---|
| tt | 381 ps | 245 ps | 315 ps | 22.1 |
| slow | 414 ps | 266 ps | 328 ps | 26.4 |
| fast | 397 ps | 220 ps | 336 ps | 34.4 |

So the start cell passes a falling N3 to a rising N0 faster than a rising N3 to a falling N0. The stage that drives N0 takes X, the NAND output, and the drawn X carries 4.5 fF of wire that the schematic never had. X falls through the NAND's two series NMOS and rises through one PMOS, so the added load does not slow both edges alike. The samplers' unequal delays (70 to 90 ps at tt, samplers 2 and 3 the faster pair) add a smaller part.

Not fixed yet. The NAND must be sized for balanced edges into the drawn X, or X's wire shortened, and the start cell's delay checked against the other stages on the extracted core.
