sampler testbench
.option num_threads=1 klu
.option reltol=1e-5 vntol=1e-9 abstol=1e-15 method=gear

.csparam vsup={vdd}
.csparam vhalf={vdd/2}

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vss vss 0 0

* IN, DECISION RUNS
* Vpre presets F to the opposite state on the first clock, then drops out.
Vmid nmid 0 {vdd/2}
Vdelta ndelta nmid 0
Vpre nsrc ndelta pwl(0 -50m 2.5n -50m 2.55n 0)
Rin nsrc in 500
Cring in vss 15f  $ rest of the ring node

* REF
Rtop vdd ref 90k
Rbot ref vss 90k
Cref ref vss 2p

* CLK
Vclk nclk 0 pulse(0 {vdd} 200p 100p 100p 2.4n 4n)
Rclk nclk clk 500

Xdut in ref clk f vdd vss sampler
Xload f vss vss vdd vdd fb_unused sky130_fd_sc_hd__inv_1
Cwire f vss 3f

* INPUT CAPACITANCE AND LEAKAGE
* A second copy sees a full ramp while armed, then sits decided with IN high and then low.
Vsup2 vsup2 0 {vdd}
Rsup2 vsup2 vdd2 1
Vramp2 nsrc2 0 pwl(0 0 0.2n 0 0.7n {vdd} 5n {vdd} 5.5n 0)
Rin2 nsrc2 in2 500
Vref2 nref2 0 {vdd/2}
Rref2 nref2 ref2 45k
Cref2 ref2 vss 2p
Vclk2 nclk2 0 pwl(0 0 1n 0 1.1n {vdd})
Rclk2 nclk2 clk2 500
Xcopy in2 ref2 clk2 f2 vdd2 vss sampler
Xload2 f2 vss vss vdd vdd fb2_unused sky130_fd_sc_hd__inv_1

.control
save v(in) v(nsrc) v(ref) v(clk) v(f) i(vdelta) v(in2) v(clk2) i(vramp2) i(vsup2)

* CIN, KICK AND LEAKAGE
tran 1p 9n
meas tran qswing integ i(vramp2) from=0.2n to=0.7n
let cin_swing_ff = -qswing / vsup * 1e15
let vlo = vhalf - 0.2
let vhi = vhalf + 0.2
meas tran tlo when v(in2)=$&vlo rise=1
meas tran thi when v(in2)=$&vhi rise=1
meas tran qmid integ i(vramp2) from=tlo to=thi
let cin_ff = -qmid / 0.4 * 1e15
meas tran ihigh avg i(vsup2) from=3.5n to=4.5n
meas tran ilow avg i(vsup2) from=8n to=9n
let leak_na = max(abs(ihigh), abs(ilow)) * 1e9
let kick = v(in) - v(nsrc)
meas tran kin_max max kick from=3n to=8n
meas tran kin_min min kick from=3n to=8n
let kick_in_mv = max(abs(kin_max), abs(kin_min)) * 1e3
meas tran ref0 find v(ref) at=4.1n
meas tran kref_max max v(ref) from=3n to=8n
meas tran kref_min min v(ref) from=3n to=8n
let kick_ref_mv = max(abs(kref_max - ref0), abs(kref_min - ref0)) * 1e3
echo "cin_ff = $&cin_ff"
echo "cin_swing_ff = $&cin_swing_ff"
echo "leak_na = $&leak_na"
echo "kick_in_mv = $&kick_in_mv"
echo "kick_ref_mv = $&kick_ref_mv"

* OFFSET BY BISECTION
* Vectors live in the plot of one run, so results between runs are kept in variables.
* One search for each direction of F, since the preset state of F could leave memory.
foreach sign 1 -1
  let pre = -0.05 * $sign
  alter @vpre[pwl] = [ 0 $&pre 2.5n $&pre 2.55n 0 ]
  set lo = -30e-3
  set hi = 30e-3
  repeat 24
    let mid = ($lo + $hi) / 2
    alter vdelta dc = mid
    tran 1p 7.2n
    let fend = v(f)[length(v(f)) - 1]
    let mid = ($lo + $hi) / 2
    if fend > vhalf
      set hi = "$&mid"
    else
      set lo = "$&mid"
    end
  end
  let th = ($lo + $hi) / 2
  if $sign > 0
    set th_rise = "$&th"
  else
    set th_fall = "$&th"
  end
end
let offset_mv = ($th_rise + $th_fall) / 2 * 1e3
let hyst_mv = ($th_rise - $th_fall) * 1e3
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"

* DECISION TIME AGAINST INPUT
foreach sign 1 -1
  let pre = -0.05 * $sign
  alter @vpre[pwl] = [ 0 $&pre 2.5n $&pre 2.55n 0 ]
  if $sign > 0
    set th = $th_rise
    set edge = rise
    set e = r
  else
    set th = $th_fall
    set edge = fall
    set e = f
  end
  set k = 0
  foreach delta 1e-6 1e-5 1e-4 1e-3 1e-2
    let vin = $th + $sign * $delta
    alter vdelta dc = vin
    tran 1p 7.2n
    meas tran tclk when v(clk)=vhalf rise=2
    meas tran tf when v(f)=vhalf $edge=1 from=4.1n
    let td = (tf - tclk) * 1e12
    echo "tdec_$e$k = $&td"
    set td_$e$k = "$&td"
    let next = $k + 1
    set k = "$&next"
  end
end
let decision_ps = max($td_r4, $td_f4)
let tau_ps = max($td_r0 - $td_r4, $td_f0 - $td_f4) / ln(1e4)
echo "decision_ps = $&decision_ps"
echo "tau_ps = $&tau_ps"
.endc
.end
