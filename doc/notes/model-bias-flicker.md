# model: ring period noise from the flicker noise of the bias

The model's jitter estimate (bench model, from .noise, since ngspice has no periodic noise analysis and its devices are silent in transient) puts the ring's period error at 1027 to 1349 ppm rms over a gate, which grows to 4.2 to 5.5 LSB rms by period 511. The random walk of the edges adds only 2 to 9 ps a period, about 45 to 210 ps by period 511. The specification sets no limit on either, and code-density DNL and INL do not see them, because a random shift of every stop leaves the expected count of each code unchanged.

Cause: the noise of the starving currents between the 1 kHz frame rate and 1 MHz, where it is nearly constant over a gate, is 0.13% rms at slow. About 84% of its power is the flicker noise of the VBN diode MN0 (1.2 by 0.5 um), which carries 111 uV rms on VBN from 1 kHz to 1 MHz at slow, almost all of the line's noise, and the rest is the starving device's own (a copy of the model's noise deck at slow with each device's share listed for the NMOS current: 83.5 of 91.0 nA rms from MN0, 35.9 nA from the starving device). The poly resistors on VBN add 4.4 uV rms.

Not fixed. A diode and starving devices of larger area would lower it with the square root of the area. The figures are an estimate of the stationary noise at the stage's trip point and of the bias lines, and no noisy transient supports them.

Runs: bench model in the CI run of commit 8e7a838, nominal devices: period error 1196 ppm at tt, 1349 at slow, 1027 at fast, 1339 at slow_rc and 1064 at fast_rc, and 1143 to 1392 ppm over the twenty mismatch draws at tt and slow. The VBN figures are from the model's noise listing at slow (noise_vbn_shares.txt).
