aqc testbench, arming, quench and power-down over two frames
.option num_threads=1 klu
.include $ROOT/benches/spad.spice
.param vdd=1.8

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vdd 1

* INPUTS
Vpd pd_source 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 500n 0 500.1n {vdd})
Rpd pd_source pd 500
* The second arming pulse has the minimum width of 3 ns.
Vrec rec_source 0 PWL(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0
+ 300n 0 300.1n {vdd} 303n {vdd} 303.1n 0)
Rrec rec_source rec 500

* DEVICE UNDER TEST
Xdut in rec pd stop vdd 0 aqc
Xspad in 0 spad tphoton=100n tphoton2=400n
* Four sampler clocks, two logic inputs and wiring
Cstop stop 0 30f

* STATIC TRIP POINT
* A second copy with its own supply sees IN ramped slowly, so the trip is read
* without the avalanche slope and without loading the main supply.
Vtrip_supply trip_vdd 0 {vdd}
Vtrip_in trip_in 0 PWL(0 0 100n 0 600n 1.5)
Xtrip trip_in 0 0 trip_stop trip_vdd 0 aqc
Ctrip_stop trip_stop 0 30f

.save v(in) v(stop) v(xdut.sense) v(trip_in) v(xtrip.sense) i(vsupply)
.tran 10p 600n

* FIRST FRAME
.meas tran arm_time WHEN v(stop)='vdd/2' FALL=1 TD=30n
.meas tran arm_ns param='(arm_time - 30.05n) * 1e9'
.meas tran stop_armed FIND v(stop) AT=90n
.meas tran in_armed FIND v(in) AT=99.9n
.meas tran stop_time WHEN v(stop)='vdd/2' RISE=1 TD=100n
.meas tran stop_delay_ns param='(stop_time - 100n) * 1e9'
.meas tran rise_start WHEN v(stop)='0.1*vdd' RISE=1 TD=100n
.meas tran rise_end WHEN v(stop)='0.9*vdd' RISE=1 TD=100n
.meas tran stop_rise_ps param='(rise_end - rise_start) * 1e12'
.meas tran in_quenched FIND v(in) AT=150n
.meas tran trip_dynamic_v FIND v(in) WHEN v(xdut.sense)='vdd/2' FALL=1 TD=100n

* SECOND FRAME
.meas tran arm_time2 WHEN v(stop)='vdd/2' FALL=1 TD=300n
.meas tran arm2_ns param='(arm_time2 - 300.05n) * 1e9'
.meas tran stop_armed2 FIND v(stop) AT=390n
.meas tran in_armed2 FIND v(in) AT=399.9n
.meas tran stop_time2 WHEN v(stop)='vdd/2' RISE=1 TD=400n
.meas tran stop_delay2_ns param='(stop_time2 - 400n) * 1e9'
.meas tran in_quenched2 FIND v(in) AT=450n

* WORST OF BOTH FRAMES
.meas tran stop_after_rec param='max(stop_armed, stop_armed2) < 0.1*vdd ? 1 : 0'
.meas tran in_armed_v param='max(in_armed, in_armed2)'
.meas tran in_quenched_v param='min(in_quenched, in_quenched2)'
.meas tran stop_delay_spread_ps param='abs(stop_delay2_ns - stop_delay_ns) * 1e3'

* SUPPLY CURRENT IN EVERY STATE
.meas tran armed_current AVG i(vsupply) FROM=50n TO=95n
.meas tran armed_ua param='-armed_current * 1e6'
.meas tran quenched_current AVG i(vsupply) FROM=150n TO=295n
.meas tran quenched_ua param='-quenched_current * 1e6'
.meas tran in_pd_v FIND v(in) AT=595n
.meas tran stop_pd_v FIND v(stop) AT=595n
.meas tran pd_current AVG i(vsupply) FROM=550n TO=595n
.meas tran pd_leak_ua param='-pd_current * 1e6'

* STATIC TRIP
.meas tran trip_v FIND v(trip_in) WHEN v(xtrip.sense)='vdd/2' FALL=1 TD=100n
.end
