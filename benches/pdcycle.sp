pdcycle: power-down entered from a running gate, held 3 us, then the next gate read out
.option num_threads=1 klu

.include $ROOT/benches/spad.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/logic_cosim.spice

* SUPPLY AND REFERENCE
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Iref vdd iref 10u
Rref vdd iref 10meg
Cref vdd iref 100f

* FIRST GATE, CUT BY PD
* PD rises while the ring runs, and EN falls only inside the power-down.
Vpd pd_src 0 pwl(0 0 100n 0 100.1n {vdd} 3.1u {vdd} 3.1001u 0)
Rpd pd_src pd 500
Ven en_src 0 pwl(0 0 10n 0 10.1n {vdd} 150n {vdd} 150.1n 0 3.4u 0 3.4001u {vdd} 3.52u {vdd} 3.5201u 0)
Ren en_src en 500
Vrec rec_src 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0 3.3u 0 3.3001u {vdd} 3.31u {vdd} 3.3101u 0)
Rrec rec_src rec 500

* READ-OUT OF THE SECOND GATE
Vsload sload_src 0 pwl(0 0 3.535u 0 3.5351u {vdd} 3.545u {vdd} 3.5451u 0)
Rsload sload_src sload 500
Vsclk sclk_src 0 pulse(0 {vdd} 3.54u 100p 100p 4.9n 10n 19)
Rsclk sclk_src sclk 500

* SPAD, ONE PHOTON IN EACH GATE
xspad in 0 spad tphoton=60n tphoton2=3.4513u
Csdo sdo 0 10f

xchan in rec pd en iref sclk sload sdo vdd 0 channel

* STEP LIMIT WHILE THE RING RUNS
* The corners of Vgrid1 and Vgrid2, 37.5 ps apart, are breakpoints. After each one
* the step restarts at a tenth of the spacing and at most doubles, so it stays under
* 20 ps from the start to 5 ns after EN falls in power-down, and from 1 ns before PD's
* release to 2 ns after the second gate. The release stays inside because a runt on
* CLK0 or CLK4 before EN must not be stepped over. The power-down and the read-out
* take steps up to 1 ns.
.param tgrid=37.5p
Vgrid1 grid1 0 pulse(0 0 0 {tgrid} {tgrid} {tgrid} {4*tgrid} {155n/(4*tgrid)})
Rgrid1 grid1 0 1meg
Vgrid2 grid2 0 pulse(0 0 3.099u {tgrid} {tgrid} {tgrid} {4*tgrid} {(3.522u-3.099u)/(4*tgrid)})
Rgrid2 grid2 0 1meg

.save v(en) v(pd) v(xchan.clk0) v(xchan.clk4) v(xchan.xcore.n0) v(xchan.xcore.n1)
+ v(xchan.xcore.n2) v(xchan.xcore.n3) v(xchan.stop) v(sdo)

.control
set wr_singlescale
set wr_vecnames
tran 10p 3.73u 0 1n
wrdata pdcycle_waves.txt v(en) v(pd) v(xchan.clk0) v(xchan.clk4) v(xchan.xcore.n0) v(xchan.xcore.n1) v(xchan.xcore.n2) v(xchan.xcore.n3) v(xchan.stop) v(sdo)
rusage time
.endc
.end
