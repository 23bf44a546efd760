trajectory: bias and fine_core started 300 ns after power-down release, its first eighty periods
.option num_threads=1 klu

.param ten=310n

* ROUTED CLOCK LOAD
.include $ROOT/build/flow/clock_load.spice

* SUPPLY AND REFERENCE
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Iref vdd iref 10u
Rref vdd iref 10meg
Cref vdd iref 100f

* CONTROLS
Vpd pd_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Rpd pd_src pd 500
Ven en_src 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
Ren en_src en 500
Vreset reset_src 0 pwl(0 0 1n 0 1.1n {vdd})
Rreset reset_src reset_b 500
Vstop stop_src 0 0
Rstop stop_src stop 500

* BIAS AND CORE
xbias iref pd en vbn vbp vref vdd 0 bias
xcore en stop vbn vbp vref f0 f1 f2 f3 clk0 clk4 vdd 0 fine_core

* LOADS AS IN THE CHANNEL
xs0 clk0 stop reset_b 0 0 vdd vdd s0 sky130_fd_sc_hd__dfrtp_1
xs4 clk4 stop reset_b 0 0 vdd vdd s4 sky130_fd_sc_hd__dfrtp_1
Cclk0 clk0 0 {clk0_load}
Cclk4 clk4 0 {clk4_load}
Cf3 f3 0 2f
Cf2 f2 0 2f
Cf1 f1 0 2f
Cf0 f0 0 2f

.save v(xcore.n0) v(vref) v(en)

.control
* A 40 ps largest step moved the accumulated drift over 511 periods by
* 0.01 LSB against 20 ps at slow, in about 60% of the time.
tran 2p 600n 0 40p
rusage time
set wr_singlescale
set wr_vecnames
wrdata trajectory.txt v(xcore.n0) v(vref) v(en)
.endc
.end
