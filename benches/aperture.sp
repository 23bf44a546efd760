aperture: STOP times at which S0, S4 and the decoded phase boundaries flip, kit flops on the ring clocks
.option num_threads=1 klu

.param tstop=1
.csparam vsup={vdd}

* ROUTED CLOCK LOAD
* The flow's capacitance on CLK0 and CLK4 beyond the CLK pins of S0 and S4,
* which are instantiated below.
.include $ROOT/build/flow/clock_load.spice
.csparam clk0_cap={clk0_load} clk4_cap={clk4_load}

* SUPPLY AND REFERENCE
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Iref vdd iref 10u
Rref vdd iref 10meg
Cref vdd iref 100f

* CONTROLS
* The bias starts from its operating point with PD low, so a short run serves.
Vpd pd_src 0 0
Rpd pd_src pd 500
Ven en_src 0 pwl(0 0 5n 0 5.1n {vdd})
Ren en_src en 500
Vreset reset_src 0 pwl(0 0 1n 0 1.1n {vdd})
Rreset reset_src reset_b 500
Vstop stop_src 0 pwl(0 0 {tstop} 0 {tstop+100p} {vdd})
Rstop stop_src stop 500

* CHANNEL WITHOUT THE FRONT END
xbias iref pd en vbn vbp vref vdd 0 bias
xcore en stop vbn vbp vref f0 f1 f2 f3 clk0 clk4 vdd 0 fine_core

* S0 AND S4 ON KIT FLOPS
xs0 clk0 stop reset_b 0 0 vdd vdd s0 sky130_fd_sc_hd__dfrtp_1
xs4 clk4 stop reset_b 0 0 vdd vdd s4 sky130_fd_sc_hd__dfrtp_1
Cclk0 clk0 0 {clk0_load}
Cclk4 clk4 0 {clk4_load}
Cf3 f3 0 2f
Cf2 f2 0 2f
Cf1 f1 0 2f
Cf0 f0 0 2f
Cs0 s0 0 2f
Cs4 s4 0 2f

.save v(xcore.n0) v(xcore.n3) v(s0) v(s4) v(f3)

.control
let half = vsup / 2
set half = "$&half"

* NODE CROSSINGS WITH STOP HELD LOW
tran 5p 20n 0 10p
meas tran t0 when v(xcore.n0)=$half rise=3
meas tran tprev when v(xcore.n0)=$half rise=2
meas tran t0f when v(xcore.n0)=$half fall=3
meas tran n3f when v(xcore.n3)=$half fall=3
meas tran n3r when v(xcore.n3)=$half rise=3
rusage time
let period = t0 - tprev
let bin = period / 8
let tend = t0 + 1.5 * period
set tend = "$&tend"
set t0 = "$&t0"
set t0f = "$&t0f"
set period = "$&period"
set bin = "$&bin"
let n3f_bins = (n3f - t0) / bin
let n3r_bins = (n3r - t0) / bin
print period n3f_bins n3r_bins

* BISECTION OF THE STOP TIME
* Targets 1 and 2: S0 and S4 capture on the edge after t0 or t0f when STOP comes early.
* Targets 3 and 4: F3 reads N3 high (start of phase 3) or low (start of phase 7) when STOP comes early.
foreach target 1 2 3 4
  let probe = 0
  if $target = 1
    let lo = $t0 - 1.5 * $bin
    let hi = $t0 + 3.5 * $bin
    let probe = $t0 + 0.45 * $period
  end
  if $target = 2
    let lo = $t0f - 1.5 * $bin
    let hi = $t0f + 3.5 * $bin
    let probe = $t0f + 0.45 * $period
  end
  if $target = 3
    let lo = $t0 + 1.5 * $bin
    let hi = $t0 + 4.5 * $bin
  end
  if $target = 4
    let lo = $t0 - 2.5 * $bin
    let hi = $t0 + 0.5 * $bin
  end
  set lo = "$&lo"
  set hi = "$&hi"
  set probe = "$&probe"
  repeat 9
    let mid = ($lo + $hi) / 2
    alterparam tstop = $&mid
    reset
    tran 5p $tend 0 10p
    if $target = 1
      meas tran level find v(s0) at=$probe
      let early = level gt $half
    end
    if $target = 2
      meas tran level find v(s4) at=$probe
      let early = level gt $half
    end
    if $target = 3
      let level = v(f3)[length(v(f3)) - 1]
      let early = level gt $half
    end
    if $target = 4
      let level = v(f3)[length(v(f3)) - 1]
      let early = level lt $half
    end
    let mid = ($lo + $hi) / 2
    if early
      set lo = "$&mid"
    else
      set hi = "$&mid"
    end
    rusage time
  end
  let flip = ($lo + $hi) / 2
  set flip_$target = "$&flip"
end

* FIGURES IN BINS FROM N0'S CROSSINGS
let s0_bins = ($flip_1 - $t0) / $bin
let s4_bins = ($flip_2 - $t0f) / $bin
let b3_bins = ($flip_3 - $t0) / $bin
let b7_bins = ($flip_4 - $t0) / $bin
let s0_margin = s0_bins - b7_bins
if b3_bins - s0_bins lt s0_margin
  let s0_margin = b3_bins - s0_bins
end
let s4_margin = ($flip_2 - $flip_3) / $bin
if ($flip_4 + $period - $flip_2) / $bin lt s4_margin
  let s4_margin = ($flip_4 + $period - $flip_2) / $bin
end
let aperture_margin_bins = s0_margin
if s4_margin lt s0_margin
  let aperture_margin_bins = s4_margin
end

* ROOM FOR ROUTED CLOCK LATENCY
* Latency delays S0 and S4 alike, so it uses up the margin to the later boundary.
let late_room = $flip_3 - $flip_1
if $flip_4 + $period - $flip_2 lt late_room
  let late_room = $flip_4 + $period - $flip_2
end
let routing_room_ps = (late_room - 0.5 * $bin) * 1e12
let period_ns = $period * 1e9
let clk0_load_ff = clk0_cap * 1e15
let clk4_load_ff = clk4_cap * 1e15
echo "clk0_load_ff = $&clk0_load_ff"
echo "clk4_load_ff = $&clk4_load_ff"
echo "period_ns = $&period_ns"
echo "s0_bins = $&s0_bins"
echo "s4_bins = $&s4_bins"
echo "b3_bins = $&b3_bins"
echo "b7_bins = $&b7_bins"
echo "s0_margin_bins = $&s0_margin"
echo "s4_margin_bins = $&s4_margin"
echo "aperture_margin_bins = $&aperture_margin_bins"
echo "routing_room_ps = $&routing_room_ps"
.endc
.end
