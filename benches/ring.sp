* ring oscillator with its bias, start-up after power-down release
.option num_threads=1

.param ten = 310n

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
XRING EN VBN VBP N0 N1 N2 N3 CLK0 CLK4 VDD 0 ring

* SAMPLER INPUTS AND CLOCK LOADS
CS0 N0 0 4f
CS1 N1 0 4f
CS2 N2 0 4f
CS3 N3 0 4f
CK0 CLK0 0 25f
CK4 CLK4 0 25f

.save v(sup) v(vdd) v(n0) v(n1) v(n2) v(n3) v(vbn) v(vbp) v(vref) v(clk0) v(clk4) i(vsup)

* The transient runs from the control block, so that batch mode does not run it twice.
.control
tran 2p 2.06u 0 20p
let half = v(sup)[0]/2

* SETTLED PERIOD
meas tran t256 when v(n0)=$&half rise=256
meas tran t512 when v(n0)=$&half rise=512
let lsb = (t512-t256)/256/8*1e12
let range = 511*(t512-t256)/256*1e6
echo "lsb_ps = $&lsb"
echo "range_us = $&range"

* REFERENCE AT EN
meas tran vref_en find v(vref) at=310n
meas tran vdd_en find v(vdd) at=310n
let vref_error = (vref_en-vdd_en/2)*1e3
echo "vref_error_mv = $&vref_error"

* RUNNING SUPPLY CURRENT
meas tran supply_avg avg i(vsup) from=1.31u to=1.51u
let supply = -supply_avg*1e6
echo "supply_ua = $&supply"

set wr_singlescale
set wr_vecnames
wrdata ring_waves.txt v(n0) v(n1) v(n2) v(n3) v(vbn) v(vbp) v(vref) v(clk0) v(clk4)
.endc

.end
