.subckt chrono_logic PD EN CLK0 CLK4 STOP F3 F2 F1 F0 SCLK SLOAD SDO VDD VSS

* STANDARD-CELL INPUT LOAD
* clock roots see their flops, the clock gate and wiring, the rest one flop pin
Cpd PD VSS 8f
Cen EN VSS 2f
Cclk0 CLK0 VSS 12f
Cclk4 CLK4 VSS 10f
Cstop STOP VSS 4f
Cf3 F3 VSS 2f
Cf2 F2 VSS 2f
Cf1 F1 VSS 2f
Cf0 F0 VSS 2f
Csclk SCLK VSS 4f
Csload SLOAD VSS 2f

* BRIDGES AND RTL
Ain [PD EN CLK0 CLK4 STOP F3 F2 F1 F0 SCLK SLOAD] [dpd den dclk0 dclk4 dstop df3 df2 df1 df0 dsclk dsload] to_digital
Alogic [dpd den dclk0 dclk4 dstop df3 df2 df1 df0 dsclk dsload] [dsdo] rtl
Aout [dsdo] [SDO] to_analog

.model to_digital adc_bridge (in_low={0.5*vdd - 0.01} in_high={0.5*vdd + 0.01} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
.model rtl d_cosim (simulation="$ROOT/build/logic/chrono_cosim.so" delay=10p)
.ends chrono_logic
