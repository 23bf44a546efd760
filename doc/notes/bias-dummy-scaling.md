# bias: start-charge dummies too small after the starving devices grew

When the starving devices were doubled for the new node load, the dummies kept their old size and period 2 came out about 1% fast at 1.98 V (bench ring).

Fix: the dummies scale with the starving gate area, with 1.5 times margin (NMOS 3 um by 1 um, PMOS 11.89 um by 2 um). The worst period error over the twelve combinations is now 0.42%.
