powerdown: supply current in power-down with the reference applied, routed logic, one ammeter a block
.option num_threads=1

.include $ROOT/benches/spad.spice
.include $ROOT/build/flow/chrono_logic.spice

* SUPPLY AND BLOCK AMMETERS
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Vaqc vdd vdd_aqc 0
Vbias vdd vdd_bias 0
Vcore vdd vdd_core 0
Vlogic vdd vdd_logic 0

* REFERENCE, FED FROM THE BIAS SUPPLY SO THAT ITS RETURN COUNTS THERE
Iref vdd_bias iref 10u
Rref vdd_bias iref 10meg
Cref vdd_bias iref 100f

* DIGITAL INPUTS, 500 OHM, PD HELD HIGH
Vpd pd_src 0 {vdd}
Rpd pd_src pd 500
Vrec rec_src 0 0
Rrec rec_src rec 500
Ven en_src 0 0
Ren en_src en 500
Vsload sload_src 0 0
Rsload sload_src sload 500
Vsclk sclk_src 0 0
Rsclk sclk_src sclk 500

* SPAD AND READ-OUT LOAD
xspad in 0 spad tphoton=1
Csdo sdo 0 10f

* CHANNEL, AS IN CHANNEL.SPICE WITH SPLIT SUPPLIES
xaqc in rec pd stop vdd_aqc 0 aqc
xbias iref pd en vbn vbp vref vdd_bias 0 bias
xcore en stop vbn vbp vref f0 f1 f2 f3 clk0 clk4 vdd_core 0 fine_core
xlogic pd en clk0 clk4 stop f3 f2 f1 f0 sclk sload sdo vdd_logic 0 chrono_logic

* RESOLVED SAMPLER LATCHES
* STOP is high in power-down, so every StrongARM holds a decision. Its latch also has a balanced
* DC solution that draws about 35 uA and that a noiseless transient never leaves; the operating
* point found that solution for one sampler under some runs. The nodesets steer it to a resolved
* latch, as noise would within nanoseconds, and are released before the transient.
.nodeset v(xcore.xsample0.op)={vdd} v(xcore.xsample0.on)=0
.nodeset v(xcore.xsample1.op)={vdd} v(xcore.xsample1.on)=0
.nodeset v(xcore.xsample2.op)={vdd} v(xcore.xsample2.on)=0
.nodeset v(xcore.xsample3.op)={vdd} v(xcore.xsample3.on)=0

.save i(vsupply) i(vaqc) i(vbias) i(vcore) i(vlogic)

.control
* The inputs are constant, so the run starts from the power-down operating point. The
* transient checks that this point holds, because a failed operating point falls back to a
* transient start with the latches undecided.
tran 1n 1u 0 10n
meas tran supply_avg avg i(vsupply) from=0.5u to=1u
meas tran supply_early avg i(vsupply) from=0.1u to=0.2u
meas tran aqc_avg avg i(vaqc) from=0.5u to=1u
meas tran bias_avg avg i(vbias) from=0.5u to=1u
meas tran core_avg avg i(vcore) from=0.5u to=1u
meas tran logic_avg avg i(vlogic) from=0.5u to=1u
let pd_ua = -supply_avg*1e6
let pd_drift_ua = abs(supply_early - supply_avg)*1e6
let pd_aqc_ua = aqc_avg*1e6
let pd_bias_ua = bias_avg*1e6
let pd_core_ua = core_avg*1e6
let pd_logic_ua = logic_avg*1e6
print pd_ua
print pd_drift_ua
print pd_aqc_ua
print pd_bias_ua
print pd_core_ua
print pd_logic_ua
rusage time
.endc
.end
