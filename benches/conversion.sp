conversion: settled period, then six start-up conversions read out through the shift-out
.option num_threads=1 klu
.param tpd=10n trec=20n ten=310n tenoff=2.25u tload=2.27u tpdon=2.46u tph=0.95u

.include $ROOT/benches/spad.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/logic_cosim.spice
.include $ROOT/benches/frame_sources.spice

.save v(vsupply) v(xchan.xcore.n0) v(en) v(xchan.stop) v(in) v(sdo)

.control
set wr_singlescale
set wr_vecnames

* PERIOD, FIRST EDGE AND STOP DELAY
* Periods 33 to 160 give the settled period, as in bench ring.
tran 10p 1u 0 20p
rusage time
let half = v(vsupply)[0]/2
meas tran t_en when v(en)=$&half rise=1
meas tran t_first when v(xchan.xcore.n0)=$&half rise=1
meas tran t_33 when v(xchan.xcore.n0)=$&half rise=33
meas tran t_161 when v(xchan.xcore.n0)=$&half rise=161
meas tran t_photon when v(in)=0.1 rise=1 from=0.9u
meas tran t_stop when v(xchan.stop)=$&half rise=1 from=0.9u
wrdata conv_0.txt v(xchan.xcore.n0) v(en) v(xchan.stop) v(in)
let period = (t_161 - t_33)/128
let stop_delay = t_stop - t_photon
print period stop_delay

* SIX CONVERSIONS, PERIODS AND PHASES FROM THE FIRST CLK0 EDGE
compose place values 1.3125 3.95 4.05 7.6875 10.4375 15.8125
let photons = t_first + place*period - stop_delay
set photon_list = ( $&photons )
alterparam tenoff = 400n
alterparam tload = 420n
alterparam tpdon = 610n
foreach number 1 2 3 4 5 6
  alterparam tph = $photon_list[$number]
  reset
  tran 10p 620n 0 20p
  rusage time
  wrdata conv_{$number}.txt v(xchan.xcore.n0) v(en) v(xchan.stop) v(in) v(sdo)
end
.endc
.end
