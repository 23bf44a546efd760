conversion: settled period, then six start-up conversions read out through the shift-out
.option num_threads=1 klu
.param tpd=10n trec=20n ten=310n tenoff=2.25u tload=2.27u tpdon=2.46u tph=0.95u
.param tfine=2u tgrid=37.5p
.csparam tphoton={tph}

.include $ROOT/benches/spad.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/logic_cosim.spice
.include $ROOT/benches/frame_sources.spice
xchan in rec pd en iref sclk sload sdo vdd 0 channel

* STEP LIMIT WHILE THE RING RUNS
* Every corner of Vgrid is a breakpoint. After one the step restarts at a tenth of
* the spacing or less and at most doubles, so it never exceeds 8/15 of the spacing.
* Corners 37.5 ps apart from tfine to 2 ns after EN's fall thus hold every step to
* 20 ps while the ring runs, and the rest of a run takes steps up to 1 ns. Vgrid
* stays at 0 V. The first run keeps 20 ps throughout, so its window starts after
* the run ends, and the search runs end inside the window.
Vgrid grid 0 pulse(0 0 {tfine} {tgrid} {tgrid} {tgrid} {4*tgrid} {(tenoff+2n-tfine)/(4*tgrid)})
Rgrid grid 0 1meg

.save v(vsupply) v(xchan.xcore.n0) v(en) v(xchan.stop) v(xchan.xcore.stopg) v(in) v(sdo) v(xchan.f0)

.control
set wr_singlescale
set wr_vecnames

* PERIOD, FIRST EDGE, STOP DELAY AND STOP LEAD
* Periods 33 to 160 give the settled period, as in bench ring. The stop delay is
* counted from the photon's trigger, the time every run sets, and not from the rise
* of IN, which comes about 20 ps later. The samplers are clocked by STOPG, which lags
* the STOP pin.
tran 10p 1u 0 20p
rusage time
let half = v(vsupply)[0]/2
meas tran t_en when v(en)=$&half rise=1
meas tran t_first when v(xchan.xcore.n0)=$&half rise=1
meas tran t_33 when v(xchan.xcore.n0)=$&half rise=33
meas tran t_161 when v(xchan.xcore.n0)=$&half rise=161
meas tran t_stop when v(xchan.stop)=$&half rise=1 from=0.9u
meas tran t_stopg when v(xchan.xcore.stopg)=$&half rise=1 from=0.9u
wrdata conv_0.txt v(xchan.xcore.n0) v(en) v(xchan.stop) v(in) v(xchan.xcore.stopg)
let period = (t_161 - t_33)/128
let stop_delay = t_stop - tphoton
let stop_lead = t_stopg - t_stop
let stop_lead_ps = stop_lead*1e12
print period stop_delay stop_lead_ps
set first_plot = $curplot

* DECODED BOUNDARY BEFORE PERIOD 4
* The samplers add their own delay after STOPG, so a decoded boundary leads its node
* crossing by more than the STOPG lag. Short start-up runs bisect the lead of STOP
* before N0's rising crossing that starts period 4, between 0 and 1.5 bin, and read
* F0 at the end of each run, 2 ns after STOP. F0 high means STOP came after the flip.
* A run that leaves F0 between the rails is at the flip and ends the search. The
* post-processing fails unless the log shows an early and a late run or an undecided one.
* The crossing is taken as t_first plus four settled periods, the reference the
* conversions are placed from. N0 itself crosses about 20 ps later at tt, because the
* first period is longer than the settled one.
let crossing = t_first + 4*period
let widest = 1.5*period/8
set crossing = "$&crossing"
set delay = "$&stop_delay"
set lo = 0
set hi = "$&widest"
set found = 0
alterparam tenoff = 400n
alterparam tload = 420n
alterparam tpdon = 610n
alterparam tfine = 309n
echo "run lead_s stop_s f0_v" > conv_search.txt
foreach run 1 2 3 4 5 6
  let lead = ($lo + $hi)/2
  let photon = $crossing - lead - $delay
  let tend = $crossing - lead + 2n
  set lead = "$&lead"
  set photon = "$&photon"
  alterparam tph = $photon
  reset
  tran 10p $&tend 0 1n
  rusage time
  let half = v(vsupply)[0]/2
  let stop_run = 0
  meas tran stop_run when v(xchan.stop)=$&half rise=1 from=$photon
  let f0_end = v(xchan.f0)[length(time) - 1]
  echo "$run $lead $&stop_run $&f0_end" >> conv_search.txt
  if abs(f0_end - half) lt 0.6*half
    set boundary = $lead
    set found = 1
    break
  end
  if f0_end gt half
    set lo = $lead
  else
    set hi = $lead
  end
end
if $found = 0
  let middle = ($lo + $hi)/2
  set boundary = "$&middle"
end
echo "boundary $boundary" >> conv_search.txt
setplot $first_plot

* SIX CONVERSIONS, PERIODS AND PHASES FROM THE DECODED START OF CODE 0
* Places are counted from t_first less the decoded lead, so that the fractional ones
* fall mid-bin in decoded bins and the pair 3.95 and 4.05 straddles the decoded
* boundary between codes 31 and 32.
compose place values 1.3125 3.95 4.05 7.6875 10.4375 15.8125
let photons = t_first - $boundary + place*period - stop_delay
set photon_list = ( $&photons )
foreach number 1 2 3 4 5 6
  alterparam tph = $photon_list[$number]
  reset
  tran 10p 620n 0 1n
  rusage time
  wrdata conv_{$number}.txt v(xchan.xcore.n0) v(en) v(xchan.stop) v(in) v(sdo)
end
.endc
.end
