supply: active current of the whole channel with the routed logic, one ammeter a block
.option num_threads=1 klu
.param tpd=10n trec=20n ten=310n tph=5u tenoff=600n tload=700n tpdon=900n
.csparam vsup={vdd}

.include $ROOT/benches/spad.spice
.include $ROOT/benches/frame_sources.spice

* ROUTED LOGIC
* The flow's cells, its buffers among them, with OpenRCX's wire capacitance on
* every net; CLK0 and CLK4 are driven by fine_core's clock drivers as on chip.
.include $ROOT/build/flow/chrono_logic.spice

* BLOCK AMMETERS
* The bench reference returns through VDD outside them, so the blocks add up
* to the supply current less the reference's.
Vaqc vdd vdd_aqc 0
Vbias vdd vdd_bias 0
Vcore vdd vdd_core 0
Vlogic vdd vdd_logic 0

* CHANNEL, AS IN CHANNEL.SPICE WITH SPLIT SUPPLIES
xaqc in rec pd stop vdd_aqc 0 aqc
xbias iref pd en vbn vbp vref vdd_bias 0 bias
xcore en stop vbn vbp vref f0 f1 f2 f3 clk0 clk4 vdd_core 0 fine_core
xlogic pd en clk0 clk4 stop f3 f2 f1 f0 sclk sload sdo vdd_logic 0 chrono_logic

* RESOLVED SAMPLER LATCHES
* The run starts in power-down, where STOP is high and each StrongARM holds a
* decision, as in bench powerdown: the nodesets keep the operating point off the
* latch's balanced solution and are released before the transient.
.nodeset v(xcore.xsample0.op)={vdd} v(xcore.xsample0.on)=0
.nodeset v(xcore.xsample1.op)={vdd} v(xcore.xsample1.on)=0
.nodeset v(xcore.xsample2.op)={vdd} v(xcore.xsample2.on)=0
.nodeset v(xcore.xsample3.op)={vdd} v(xcore.xsample3.on)=0

.save i(vsupply) i(vaqc) i(vbias) i(vcore) i(vlogic) v(en) v(xcore.n0)

.control
tran 10p 570n 0 20p
let half = vsup/2
meas tran t_1 when v(xcore.n0)=$&half rise=1 from=360n
meas tran t_41 when v(xcore.n0)=$&half rise=41 from=360n
meas tran supply_avg avg i(vsupply) from=360n to=560n
meas tran aqc_avg avg i(vaqc) from=360n to=560n
meas tran bias_avg avg i(vbias) from=360n to=560n
meas tran core_avg avg i(vcore) from=360n to=560n
meas tran logic_avg avg i(vlogic) from=360n to=560n
let period_ns = (t_41 - t_1)/40*1e9
let active_ua = -supply_avg*1e6
let aqc_ua = aqc_avg*1e6
let bias_ua = bias_avg*1e6
let core_ua = core_avg*1e6
let logic_ua = logic_avg*1e6
let reference_ua = active_ua - aqc_ua - bias_ua - core_ua - logic_ua
print period_ns
print active_ua
print aqc_ua
print bias_ua
print core_ua
print logic_ua
print reference_ua
rusage time
.endc
.end
