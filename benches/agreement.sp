agreement: six start-up conversions at STOP times placed on the model's own bins
.option num_threads=1 klu
.param tpd=10n trec=20n ten=310n tenoff=400n tload=420n tpdon=610n tph=360n
.param tfine=309n tgrid=37.5p
.csparam tphoton={tph}

.include $ROOT/benches/spad.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/logic_cosim.spice
.include $ROOT/benches/frame_sources.spice
xchan in rec pd en iref sclk sload sdo vdd 0 channel

* STOP times from EN's rise, written by the model before the run
.include agreement_stops.spice

* STEP LIMIT WHILE THE RING RUNS
* As in bench conversion: corners 37.5 ps apart hold every step to 20 ps from just
* before EN to 2 ns after its fall, and the rest takes steps up to 1 ns.
Vgrid grid 0 pulse(0 0 {tfine} {tgrid} {tgrid} {tgrid} {4*tgrid} {(tenoff+2n-tfine)/(4*tgrid)})
Rgrid grid 0 1meg

.save v(vsupply) v(xchan.xcore.n0) v(en) v(xchan.stop) v(in) v(sdo)

.control
set wr_singlescale
set wr_vecnames

* STOP DELAY
* From the photon's trigger to STOP at the fine_core pin, in a gate like the six.
tran 10p 420n 0 1n
rusage time
let half = v(vsupply)[0]/2
meas tran t_en when v(en)=$&half rise=1
meas tran t_stop when v(xchan.stop)=$&half rise=1 from=$&tphoton
let stop_delay = t_stop - tphoton
print stop_delay
set t_en = "$&t_en"
set delay = "$&stop_delay"

* SIX CONVERSIONS
foreach number 1 2 3 4 5 6
  let photon = $t_en + target{$number} - $delay
  alterparam tph = $&photon
  reset
  tran 10p 620n 0 1n
  rusage time
  wrdata conv_{$number}.txt v(xchan.xcore.n0) v(en) v(xchan.stop) v(in) v(sdo)
end
.endc
.end
