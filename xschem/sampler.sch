v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT STAGE} 200 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MINP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=DIP}
C {devices/lab_pin.sym} 220 230 0 0 {name=l2 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 200 0 0 {name=l3 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {lvt for overdrive at VREF at ss, -20 C, and 0.15 um^2 for little channel charge} 120 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=MINN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 170 0 0 {name=l5 sig_type=std_logic lab=DIN}
C {devices/lab_pin.sym} 520 230 0 0 {name=l6 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 480 200 0 0 {name=l7 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 520 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {matched to MINP} 420 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MTAIL W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 820 230 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 200 0 0 {name=l11 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 820 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {wide, so TAIL falls within a few ps of STOP} 720 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=MPRE W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l14 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l15 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {holds TAIL at VDD while STOP is low, so the pair is off and its load never drifts} 1020 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MRDP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l18 sig_type=std_logic lab=DIP}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l19 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {minimum precharge, off during the decision} 1320 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MRDN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l22 sig_type=std_logic lab=DIN}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l23 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {matched to MRDP} 1620 250 0 0 0.2 0.2 {}
T {LATCH STAGE} 200 820 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MCKP W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 970 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l34 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l35 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {3 um, twice MCKN, so the trip point stays near mid-rail} 120 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=MCKN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 970 0 0 {name=l37 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l39 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {1.5 um, so CLKB falls through its 5 fF of drawn wire within the STOP edge} 420 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MTAIL2 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 970 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l42 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l43 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {latch supply, wide for headroom at 1.62 V, off while idle} 720 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1000 0 0 {name=MLPP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 970 0 0 {name=l45 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 1120 1030 0 0 {name=l46 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l47 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1120 1000 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {2 um, so OP and ON rise through their 9 to 10 fF of drawn wire before DIP and DIN cross over} 1020 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=MLPN W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l49 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l50 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l51 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {matched to MLPP} 1320 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1000 0 0 {name=MLNP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 970 0 0 {name=l53 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1720 1030 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l55 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1720 1000 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {lvt for regeneration gain at ss, -20 C} 1620 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1300 0 0 {name=MLNN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l57 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l59 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {matched to MLNP} 120 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1300 0 0 {name=MXP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l61 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 520 1330 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l63 sig_type=std_logic lab=DIP}
C {devices/lab_pin.sym} 520 1300 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {holds OP low while idle and releases it as DIP falls} 420 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MXN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l65 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l67 sig_type=std_logic lab=DIN}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {matched to MXP} 720 1350 0 0 0.2 0.2 {}
T {SR LATCH} 200 1520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1700 0 0 {name=MFP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1670 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l70 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l71 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 220 1700 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {1 um, so F settles within 1 ns at ss, -20 C} 120 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1700 0 0 {name=MFP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1670 0 0 {name=l73 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 520 1730 0 0 {name=l74 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 480 1700 0 0 {name=l75 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 520 1700 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {NOR pair holds F through reset} 420 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1700 0 0 {name=MFN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1670 0 0 {name=l77 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 820 1730 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l79 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 820 1700 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {minimum} 720 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1700 0 0 {name=MFN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1670 0 0 {name=l81 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1120 1730 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 1700 0 0 {name=l83 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1120 1700 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {minimum} 1020 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1700 0 0 {name=MBP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1670 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1730 0 0 {name=l86 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1380 1700 0 0 {name=l87 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1420 1700 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {OP and ON drive the PMOS at VDD, whose channel does not change with F} 1320 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1700 0 0 {name=MBP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 1670 0 0 {name=l89 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1720 1730 0 0 {name=l90 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1680 1700 0 0 {name=l91 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1720 1700 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {as MFP2} 1620 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2000 0 0 {name=MBN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1970 0 0 {name=l93 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 220 2030 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l95 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {minimum} 120 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2000 0 0 {name=MBN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1970 0 0 {name=l97 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 520 2030 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 2000 0 0 {name=l99 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 520 2000 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {minimum} 420 2050 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 2400 0 0 {name=CWDP m=1 value=0.3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 200 2370 0 0 {name=l101 sig_type=std_logic lab=DIP}
C {devices/lab_pin.sym} 200 2430 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 400 2400 0 0 {name=CWDN m=1 value=0.3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l103 sig_type=std_logic lab=DIN}
C {devices/lab_pin.sym} 400 2430 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 600 2400 0 0 {name=CWT m=1 value=0.3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l105 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 600 2430 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 800 2400 0 0 {name=CWOP m=1 value=0.5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l107 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1000 2400 0 0 {name=CWON m=1 value=0.5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 1000 2370 0 0 {name=l109 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1000 2430 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1200 2400 0 0 {name=CWCB m=1 value=0.5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l111 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1400 2400 0 0 {name=CWF m=1 value=0.5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 1400 2370 0 0 {name=l113 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1400 2430 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1600 2400 0 0 {name=CWFB m=1 value=0.5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 1600 2370 0 0 {name=l115 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1600 2430 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {wire estimates} 200 2480 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 200 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -200 260 0 0 {name=p2 lab=REF}
C {devices/ipin.sym} -200 320 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -200 380 0 0 {name=p4 lab=F}
C {devices/iopin.sym} -200 440 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 500 0 0 {name=p6 lab=VSS}
