ring: bias and fine_core started 300 ns after power-down release
.option num_threads=1 klu

.param ten = 310n

* fine_core's own configuration lists no bias, so its schematic comes in here.
.include $ROOT/build/netlist/bias.spice

* SUPPLY AND REFERENCE
VSUP SUP 0 {vdd}
RSUP SUP VDD 1
IREF VDD IREF 10u
RREF VDD IREF 10meg
CREF VDD IREF 100f

* CONTROLS
VPD PDS 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
RPD PDS PD 500
VEN ENS 0 PWL(0 0 {ten} 0 {ten+100p} {vdd})
REN ENS EN 500

* DEVICE UNDER TEST
XBIAS IREF PD EN VBN VBP VREF VDD 0 bias
XCORE EN STOP VBN VBP VREF F0 F1 F2 F3 CLK0 CLK4 VDD 0 fine_core

* ARMED STOP AND LOGIC INPUT LOADS
VSTOP STOPS 0 0
RSTOP STOPS STOP 500
CF0 F0 0 2f
CF1 F1 0 2f
CF2 F2 0 2f
CF3 F3 0 2f
CK0 CLK0 0 12f
CK4 CLK4 0 10f

.save v(en) v(xcore.n0) v(vbn) v(vbp) v(vref) i(vsup)

.control
* Periods 33 to 160 give the settled period (note bench-run-length), and 1 us
* holds them up to 4.2 ns.
tran 2p 1u 0 20p

* EARLY POWER-DOWN CURRENT
* Taken before PD falls and before the channel has settled, so it only compares designs.
meas tran idle_avg avg i(vsup) from=2n to=9n
let idle = -idle_avg*1e6
echo "idle_ua = $&idle"

* RUNNING SUPPLY CURRENT
meas tran supply_avg avg i(vsup) from=0.75u to=0.95u
let supply = -supply_avg*1e6
echo "supply_ua = $&supply"

* WAVEFORMS
set wr_singlescale
set wr_vecnames
wrdata ring_waves.txt v(xcore.n0) v(en) v(vbn) v(vbp) v(vref)
rusage time
.endc

.end
