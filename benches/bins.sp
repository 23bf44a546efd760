bins: fine_core with its bias and the flops S0 and S4, flips found by a scan and a bisection of the STOP time
.option num_threads=1 klu

.param ten=0.2n tstop=1
.csparam vhalf={vdd/2}
.csparam tenable={ten}

* ROUTED CLOCK LOAD
* The flow's capacitance on CLK0 and CLK4 beyond the CLK pins of S0 and S4.
.include $ROOT/build/flow/clock_load.spice

* SUPPLY AND REFERENCE
VSUP SUP 0 {vdd}
RSUP SUP VDD 1
IREF VDD IREF 10u
RREF VDD IREF 10meg
CREF VDD IREF 100f

* CONTROLS
VPD PDS 0 0
RPD PDS PD 500
VRST RSTS 0 PWL(0 0 50p 0 100p {vdd})
RRST RSTS RESET_B 500
VEN ENS 0 PWL(0 0 {ten} 0 {ten+100p} {vdd})
REN ENS EN 500
VSTOP STOPS 0 PWL(0 0 {tstop-50p} 0 {tstop+50p} {vdd})
RSTOP STOPS STOP 500

* DEVICE UNDER TEST
XBIAS IREF PD EN VBN VBP VREF VDD 0 bias
XCORE EN STOP VBN VBP VREF F0 F1 F2 F3 CLK0 CLK4 VDD 0 fine_core

* S0 AND S4 ON KIT FLOPS
XS0 CLK0 STOP RESET_B 0 0 VDD VDD S0 sky130_fd_sc_hd__dfrtp_1
XS4 CLK4 STOP RESET_B 0 0 VDD VDD S4 sky130_fd_sc_hd__dfrtp_1
CCLK0 CLK0 0 {clk0_load}
CCLK4 CLK4 0 {clk4_load}

* LOGIC INPUT LOADS
CF0 F0 0 2f
CF1 F1 0 2f
CF2 F2 0 2f
CF3 F3 0 2f
CS0 S0 0 2f
CS4 S4 0 2f

.save v(xcore.n0) v(xcore.n1) v(xcore.n2) v(xcore.n3) v(vref) v(stop) v(f0) v(f1) v(f2) v(f3) v(s0) v(s4)
+ v(xcore.xsample0.op) v(xcore.xsample0.on) v(xcore.xsample1.op) v(xcore.xsample1.on)
+ v(xcore.xsample2.op) v(xcore.xsample2.on) v(xcore.xsample3.op) v(xcore.xsample3.on)

.control
set wr_singlescale
set wr_vecnames

* FREE RUN, STOP HELD LOW
* The measured period starts at N0's third rising crossing. The same crossings one
* period before and after place every scan run in each boundary's window.
tran 1p 18n 0 20p
rusage time
wrdata bins_free.txt v(xcore.n0) v(xcore.n1) v(xcore.n2) v(xcore.n3) v(vref)
let d0 = v(xcore.n0) - v(vref)
let d1 = v(xcore.n1) - v(vref)
let d2 = v(xcore.n2) - v(vref)
let d3 = v(xcore.n3) - v(vref)
meas tran r2 when d0=0 rise=2 from=$&tenable
meas tran r3 when d0=0 rise=3 from=$&tenable
meas tran r4 when d0=0 rise=4 from=$&tenable
set node_list = ( 0 1 2 3 0 1 2 3 )
set edge_list = ( rise fall rise fall fall rise fall rise )
set after_list = ( 1 0 1 0 0 1 0 1 )
set centre_list = ( $&r3 )
set earlier_list = ( $&r2 )
set later_list = ( $&r4 )
foreach boundary 2 3 4 5 6 7 8
  set node = $node_list[$boundary]
  set edge = $edge_list[$boundary]
  meas tran centre when d{$node}=0 {$edge}=1 from=$&r3
  meas tran earlier when d{$node}=0 {$edge}=1 from=$&r2
  meas tran later when d{$node}=0 {$edge}=1 from=$&r4
  set centre_list = ( $centre_list $&centre )
  set earlier_list = ( $earlier_list $&earlier )
  set later_list = ( $later_list $&later )
end
let period = r4 - r3
let start = r3 - period / 8
let probe = r3 + 0.45 * period
set period = "$&period"
set start = "$&start"
set probe0 = "$&probe"
let probe = $centre_list[5] + 0.45 * period
set probe4 = "$&probe"
destroy all

* SEARCHES
* The scan (search 0) steps STOP over one period in 16 runs half a bin apart, and each
* of its runs reads all four samplers and both flops. Searches 1 to 8 then bisect each
* boundary between the two scan runs around its flip, and searches 9 and 10 do the same
* for S0 and S4. A search whose scan shows no flip is skipped, so that its log fails in
* the post-processing.
* F is read at the end of each run, so the run lasts well past a slow decision. A flop
* run only lasts until the flop is read, 0.45 period after its clock edge.
* Inner nets are named in full, one sampler a line, so that the extracted core's names can stand in.
set search_names = ( scan b1 b2 b3 b4 b5 b6 b7 b8 s0 s4 )
set scan_stops = ( )
set scan_levels = ( )
set scan_s0 = ( )
set scan_s4 = ( )
echo "search stop_s pin_s f0_v f1_v f2_v f3_v decision0_s decision1_s decision2_s decision3_s s0_v s4_v" > bins_search.txt
foreach search 0 1 2 3 4 5 6 7 8 9 10
  let index = $search + 1
  set index = "$&index"
  set name = $search_names[$index]
  set node = -1
  set kind = 0
  set runs = 0
  if $search = 0
    set runs = 16
  end
  if $search ge 1
    set kind = 1
  end
  if $search ge 9
    set kind = 2
  end

  * BOUNDARY BRACKET FROM THE SCAN
  * A scan run counts at its offset from the nearest crossing of the boundary's edge, within 2 bins.
  if $kind = 1
    set node = $node_list[$search]
    set after = $after_list[$search]
    let lo = 0
    let hi = 1
    let window = $period / 4
    foreach run 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
      let index = ($run - 1) * 4 + $node + 1
      set index = "$&index"
      let level = $scan_levels[$index]
      let decided = abs(level - vhalf) ge 0.6 * vhalf
      let late = abs((level gt vhalf) - $after) lt 0.5
      let own = $scan_stops[$run] - $centre_list[$search]
      let before = $scan_stops[$run] - $earlier_list[$search]
      let beyond = $scan_stops[$run] - $later_list[$search]
      let in_own = ((own + window) ge 0) * (own lt window)
      let in_before = ((before + window) ge 0) * (before lt window)
      let in_beyond = ((beyond + window) ge 0) * (beyond lt window)
      let target = $centre_list[$search] + in_own * own + in_before * before + in_beyond * beyond
      let inside = in_own + in_before + in_beyond
      let early_here = inside * decided * (1 - late) * (target gt lo)
      let late_here = inside * decided * late * (target lt hi)
      let lo = early_here * target + (1 - early_here) * lo
      let hi = late_here * target + (1 - late_here) * hi
    end
    if (lo gt 0) * (hi lt 1) * (lo lt hi)
      set runs = 5
    end
    set lo = "$&lo"
    set hi = "$&hi"
  end

  * FLOP BRACKET FROM THE SCAN
  * A flop reads high when STOP came early, and -1 marks a scan run too short to read it.
  if $kind = 2
    let lo = 0
    let hi = 1
    foreach run 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
      if $search = 9
        let level = $scan_s0[$run]
      else
        let level = $scan_s4[$run]
      end
      let decided = (level gt -0.5) * (abs(level - vhalf) ge 0.6 * vhalf)
      let target = $scan_stops[$run]
      let early_here = decided * (level gt vhalf) * (target gt lo)
      let late_here = decided * (level lt vhalf) * (target lt hi)
      let lo = early_here * target + (1 - early_here) * lo
      let hi = late_here * target + (1 - late_here) * hi
    end
    if (lo gt 0) * (hi lt 1) * (lo lt hi)
      set runs = 4
    end
    set lo = "$&lo"
    set hi = "$&hi"
  end

  set run = 0
  while $run < $runs
    if $search = 0
      let stop = $start + $run * $period / 16
    else
      let stop = ($lo + $hi) / 2
    end
    let tend = stop + 2n
    if $search = 9
      let tend = $probe0 + 10p
    end
    if $search = 10
      let tend = $probe4 + 10p
    end
    set stop = "$&stop"
    alterparam tstop = $stop
    reset
    tran 1p $&tend 0 20p
    rusage time

    * READOUT
    meas tran pin when v(stop)=vhalf rise=1
    let last = length(time) - 1
    let high0 = (v(xcore.xsample0.op) + v(xcore.xsample0.on) + abs(v(xcore.xsample0.op) - v(xcore.xsample0.on))) / 2
    let high1 = (v(xcore.xsample1.op) + v(xcore.xsample1.on) + abs(v(xcore.xsample1.op) - v(xcore.xsample1.on))) / 2
    let high2 = (v(xcore.xsample2.op) + v(xcore.xsample2.on) + abs(v(xcore.xsample2.op) - v(xcore.xsample2.on))) / 2
    let high3 = (v(xcore.xsample3.op) + v(xcore.xsample3.on) + abs(v(xcore.xsample3.op) - v(xcore.xsample3.on))) / 2
    foreach sampler 0 1 2 3
      let fend = v(f{$sampler})[last]
      set level{$sampler} = "$&fend"
      if $sampler = $node
        set own = "$&fend"
      end
      let peak = vecmax(high{$sampler} * (time gt pin))
      if peak gt vhalf
        meas tran decided when high{$sampler}=vhalf rise=1 from=$&pin
        set decision{$sampler} = "$&decided"
      else
        set decision{$sampler} = nan
      end
    end
    set flop0 = -1
    set flop4 = -1
    if $probe0 le time[last]
      meas tran flop find v(s0) at=$probe0
      set flop0 = "$&flop"
    end
    if $probe4 le time[last]
      meas tran flop find v(s4) at=$probe4
      set flop4 = "$&flop"
    end
    set shown0 = $flop0
    set shown4 = $flop4
    if $flop0 lt -0.5
      set shown0 = nan
    end
    if $flop4 lt -0.5
      set shown4 = nan
    end
    echo "$name $stop $&pin $level0 $level1 $level2 $level3 $decision0 $decision1 $decision2 $decision3 $shown0 $shown4" >> bins_search.txt

    * NEXT STOP TIME
    if $search = 0
      set scan_stops = ( $scan_stops $stop )
      set scan_levels = ( $scan_levels $level0 $level1 $level2 $level3 )
      set scan_s0 = ( $scan_s0 $flop0 )
      set scan_s4 = ( $scan_s4 $flop4 )
    end
    if $kind = 1
      let late = abs(($own gt vhalf) - $after) lt 0.5
      if late
        set hi = $stop
      else
        set lo = $stop
      end
    end
    if $kind = 2
      set flop = $flop0
      if $search = 10
        set flop = $flop4
      end
      if $flop gt vhalf
        set lo = $stop
      else
        set hi = $stop
      end
    end
    let run = $run + 1
    set run = "$&run"
    destroy all
  end
end
.endc
.end
