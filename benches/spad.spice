.subckt spad IN VSS params: tphoton=1u tphoton2=1
.param vex=1.2 rseries=1k ihold=20u

* JUNCTION AND WIRING
Cjunction IN VSS 100f
Cwiring IN VSS 50f

* PHOTONS
* Each photon is a 50 ps trigger pulse. The PWL gives the simulator a
* breakpoint at the photon, which a B-source alone would step over.
Vphoton trigger VSS PWL(0 0 {tphoton} 0 {tphoton+10p} 1 {tphoton+60p} 1 {tphoton+70p} 0
+ {tphoton2} 0 {tphoton2+10p} 1 {tphoton2+60p} 1 {tphoton2+70p} 0)

* AVALANCHE LATCH
* The state node follows its target within about 10 ps and keeps the avalanche
* on after the trigger until the current falls below ihold. It then stays off
* until the next photon, even when REC pulls IN low again.
Cstate state VSS 1f
Bstate VSS state I = 1e-4 * ((v(trigger) > 0.5 || (v(state) > 0.5 && (vex - v(IN)) / rseries > ihold)) - v(state))

* AVALANCHE CURRENT
Bavalanche VSS IN I = min(max(max(v(trigger), v(state)), 0), 1) * max(vex - v(IN), 0) / rseries
.ends spad
