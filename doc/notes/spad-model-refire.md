# SPAD bench model: avalanche fired again at the second REC

A stateless B-source avalanche that is on for every time after the photon fires again when REC pulls IN low, because the photon time is still past.

Fix: the bench model latches the avalanche in a state node that turns off once the current falls below 20 uA, and each photon is a PWL trigger, which also gives the simulator a breakpoint.
