.subckt channel IN REC PD EN IREF SCLK SLOAD SDO VDD VSS
xaqc IN REC PD STOP VDD VSS aqc
xbias IREF PD EN VBN VBP VREF VDD VSS bias
xcore EN STOP VBN VBP VREF F0 F1 F2 F3 CLK0 CLK4 VDD VSS fine_core
xlogic PD EN CLK0 CLK4 STOP F3 F2 F1 F0 SCLK SLOAD SDO VDD VSS chrono_logic
.ends channel
