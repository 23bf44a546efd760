bins: fine_core with its bias, sampler flips found by bisection of the STOP time
.option num_threads=1 klu

.param ten=0.2n tstop=1
.csparam vhalf={vdd/2}
.csparam tenable={ten}

* SUPPLY AND REFERENCE
VSUP SUP 0 {vdd}
RSUP SUP VDD 1
IREF VDD IREF 10u
RREF VDD IREF 10meg
CREF VDD IREF 100f

* CONTROLS
VPD PDS 0 0
RPD PDS PD 500
VEN ENS 0 PWL(0 0 {ten} 0 {ten+100p} {vdd})
REN ENS EN 500
VSTOP STOPS 0 PWL(0 0 {tstop-50p} 0 {tstop+50p} {vdd})
RSTOP STOPS STOP 500

* DEVICE UNDER TEST
XBIAS IREF PD EN VBN VBP VREF VDD 0 bias
XCORE EN STOP VBN VBP VREF F0 F1 F2 F3 CLK0 CLK4 VDD 0 fine_core

* LOGIC INPUT LOADS
CF0 F0 0 2f
CF1 F1 0 2f
CF2 F2 0 2f
CF3 F3 0 2f
CK0 CLK0 0 12f
CK4 CLK4 0 10f

.save v(xcore.n0) v(xcore.n1) v(xcore.n2) v(xcore.n3) v(vref) v(stop) v(f0) v(f1) v(f2) v(f3)
+ v(xcore.xsample0.op) v(xcore.xsample0.on) v(xcore.xsample1.op) v(xcore.xsample1.on)
+ v(xcore.xsample2.op) v(xcore.xsample2.on) v(xcore.xsample3.op) v(xcore.xsample3.on)

.control
set wr_singlescale
set wr_vecnames

* FREE RUN, STOP HELD LOW
* The period starts at N0's third rising crossing; its eight crossings are in phase order.
tran 1p 18n 0 10p
rusage time
wrdata bins_free.txt v(xcore.n0) v(xcore.n1) v(xcore.n2) v(xcore.n3) v(vref)
meas tran c0 when v(xcore.n0)=v(vref) rise=3 from=$&tenable
meas tran c1 when v(xcore.n1)=v(vref) fall=1 from=$&c0
meas tran c2 when v(xcore.n2)=v(vref) rise=1 from=$&c0
meas tran c3 when v(xcore.n3)=v(vref) fall=1 from=$&c0
meas tran c4 when v(xcore.n0)=v(vref) fall=1 from=$&c0
meas tran c5 when v(xcore.n1)=v(vref) rise=1 from=$&c0
meas tran c6 when v(xcore.n2)=v(vref) fall=1 from=$&c0
meas tran c7 when v(xcore.n3)=v(vref) rise=1 from=$&c0
compose centres values $&c0 $&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $&c7
set centre_list = ( $&centres )
set sampler_list = ( 0 1 2 3 0 1 2 3 )

* BISECTION OF EACH FLIP
* Inner nets are named in full, one branch a sampler, so that the extracted core's names can stand in.
* F is read at the end of each run, so the run lasts well past a slow decision.
* Bounds live in variables because every run starts a new plot.
set after_list = ( 1 0 1 0 0 1 0 1 )
echo "boundary stop_s f_v decision_s pin_s" > bins_search.txt
foreach boundary 1 2 3 4 5 6 7 8
  set sampler = $sampler_list[$boundary]
  set after = $after_list[$boundary]
  let bound = $centre_list[$boundary] - 400p
  set lo = "$&bound"
  let bound = $centre_list[$boundary] + 400p
  set hi = "$&bound"
  repeat 8
    let mid = ($lo + $hi) / 2
    let tend = mid + 2n
    alterparam tstop = $&mid
    reset
    tran 1p $&tend 0 10p
    rusage time
    let mid = ($lo + $hi) / 2
    if $sampler = 0
      let op = v(xcore.xsample0.op)
      let on = v(xcore.xsample0.on)
    end
    if $sampler = 1
      let op = v(xcore.xsample1.op)
      let on = v(xcore.xsample1.on)
    end
    if $sampler = 2
      let op = v(xcore.xsample2.op)
      let on = v(xcore.xsample2.on)
    end
    if $sampler = 3
      let op = v(xcore.xsample3.op)
      let on = v(xcore.xsample3.on)
    end
    let high = (op + on + abs(op - on)) / 2
    meas tran pin when v(stop)=vhalf rise=1
    meas tran decided when high=vhalf rise=1 from=$&pin
    let fend = v(f{$sampler})[length(v(f{$sampler})) - 1]
    echo "$boundary $&mid $&fend $&decided $&pin" >> bins_search.txt
    let late = abs((fend gt vhalf) - $after) lt 0.5
    if late
      set hi = "$&mid"
    else
      set lo = "$&mid"
    end
    destroy all
  end
end
.endc
.end
