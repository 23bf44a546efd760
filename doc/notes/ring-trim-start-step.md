# ring: starving trim moved the start step at slow_rc

After the starving devices were re-trimmed for equal bins on the drawn core (note "ring: start cell unbalanced on the drawn core"), bench startup read a period 2 that is 0.303% long at slow_rc, against the project's limit of 0.3% and 0.268% before (note "bias: start charge over-cancelled on VBP once fine_core was extracted"). The periods after it decay slowly (0.25, 0.21, 0.18% for periods 3 to 5). At slow the same bench reads 0.291%, against 0.282% before.

| Run | period_error_pct | drift_lsb | vbn_dev_mv | vbp_dev_mv |
|---|---|---|---|---|
| slow_rc, commit b626b6b | 0.303 | 0.159 | 0.274 | 0.538 |
| slow, commit b626b6b | 0.291 | 0.199 | 0.285 | 0.542 |

Each row is `signoff sim signoff/foyer_chrono.toml startup --corner CORNER` on that commit.

The bias's start-charge dummies were centred for the old starving widths. The trim took the PMOS starving devices from 113.7 um to 87.8 um in total and the NMOS ones from 31.3 um to 36.9 um, so the PMOS dummy (6.5 um) now gives back more charge on VBP than the ring takes, and the NMOS dummy (3 um) less on VBN. Scaled with the ring's devices the PMOS dummy would be about 5 um and the NMOS dummy about 3.5 um.

Not fixed. The dummies belong to the bias and must be re-centred over the corners there, with bench startup at slow, slow_rc and fast.

## Fix

Both dummies move the start step of every corner the same way, so they can centre it but not narrow it. Period 2 against the settled period (bench startup, `signoff sim signoff/foyer_chrono.toml startup --corner C` on copies of commit ef942d7 with only MDP and MDN changed):

| MDP, MDN | slow_rc | fast | slow | fast_rc | tt |
|---|---|---|---|---|---|
| 6.5 um, 2.5 um | +0.188% | -0.422% | | | |
| 6.5 um, 3.5 um | +0.402% | -0.125% | | | |
| 5 um, 3 um | +0.229% | -0.376% | | | |
| 8 um, 3 um | +0.380% | -0.157% | | | |
| 5 um, 3.5 um | +0.332% | -0.226% | +0.302% | -0.191% | +0.049% |
| 6 um, 3 um | +0.278% | -0.305% | | | |
| 6.2 um, 3 um | +0.287% | -0.291% | +0.279% | -0.243% | +0.013% |

The spread between slow_rc and fast stays near 0.57% whatever the two widths, against 0.51% before the trim, so the best centring leaves about 0.29% at both ends. MDP is 6.2 um and MDN stays at 3 um. startup_settle is then met with little margin (0.291% at fast), and startup_drift reads 0.20 LSB at slow. The spread itself comes from the slow recovery of the lines after the step (period 8 is still 0.11% to 0.14% off at slow and fast), which a stiffer bias line would shorten.
