# conversion: the boundary pair on one side of the decoded boundary

Bench conversion placed its photons at fixed fractions of the period from N0's first VREF crossing, with the pair at 3.95 and 4.05 periods. The samplers read the ring about half a bin after STOP at tt and about one bin after it at slow, so every decoded boundary lies that much before its node crossing in STOP time. In the CI run of commit 56792ae both photons of the pair decoded to code 32 at tt, fast and every other corner, and the row did not test both sides of a coarse boundary.

A first fix counted the places from N0's crossing less the lag from the STOP pin to the samplers' clock STOPG (88 ps at tt, 127 ps at slow). That lag is only about half of the lead, because the samplers add their own delay after STOPG, and at slow the pair still decoded to 32 and 32 (`signoff sim signoff/foyer_chrono.toml conversion --corner slow`).

Fix: after its first run the deck bisects the lead of STOP before the crossing that starts period 4 in six short start-up runs, reading F0 2 ns after STOP, and places every photon from the decoded start of code 0. The lead came out at 137 ps at tt, 252 ps at slow and 140 ps at fast (0.43, 0.79 and 0.41 bin), the six codes read 10, 31, 32, 61, 83 and 126 (periods 1, 3, 4, 7, 10 and 15) at all three corners, and error_lsb was 0.10 LSB at each (`signoff sim ... conversion --corner tt`, `slow` and `fast` on the working copy after commit 238d656). The search costs 19 to 26 CPU s a run.
