v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=REC}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=PD}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=STOP}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=VDD}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=VSS}
T {THRESHOLD INVERTER} 120 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 W=2 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 220 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 220 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {lvt N against a weak P stack, trip near 0.55 V} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 0 0 0 {name=l5 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 520 0 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 520 30 0 0 {name=l8 sig_type=std_logic lab=sense}
T {small gate, little kick from IN} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 30 0 0 {name=l12 sig_type=std_logic lab=pullup}
T {long P keeps the trip well below Vex} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l13 sig_type=std_logic lab=rec_n}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l16 sig_type=std_logic lab=pullup}
T {bypass, sense recovers within REC} 1040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M5 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l17 sig_type=std_logic lab=quench_n}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l19 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {keeper, holds IN low against leakage} 1340 50 0 0 0.2 0.2 {}
T {STOP GATE} 120 210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 300 0 0 {name=l21 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 220 300 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 270 0 0 {name=l23 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 220 330 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 300 0 0 {name=l25 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 520 300 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 270 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 330 0 0 {name=l28 sig_type=std_logic lab=pd_n}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M8 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 300 0 0 {name=l29 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 820 300 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 270 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 330 0 0 {name=l32 sig_type=std_logic lab=stop_early}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l33 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l36 sig_type=std_logic lab=stop_early}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l37 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l39 sig_type=std_logic lab=stop_early}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l40 sig_type=std_logic lab=stack1}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l41 sig_type=std_logic lab=pd_n}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l43 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {STOP BUFFER} 120 510 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 600 0 0 {name=l45 sig_type=std_logic lab=stop_early}
C {devices/lab_pin.sym} 220 600 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 570 0 0 {name=l47 sig_type=std_logic lab=stop_n}
C {devices/lab_pin.sym} 220 630 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=M13 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 600 0 0 {name=l49 sig_type=std_logic lab=stop_early}
C {devices/lab_pin.sym} 520 600 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 570 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 630 0 0 {name=l52 sig_type=std_logic lab=stop_n}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M14 W=2 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 600 0 0 {name=l53 sig_type=std_logic lab=stop_n}
C {devices/lab_pin.sym} 820 600 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 570 0 0 {name=l55 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} 820 630 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=M15 W=10 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l57 sig_type=std_logic lab=stop_n}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 630 0 0 {name=l60 sig_type=std_logic lab=STOP}
T {rise under 100 ps into 30 fF at ss} 1040 650 0 0 0.2 0.2 {}
T {QUENCH GATE} 120 810 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 900 0 0 {name=l61 sig_type=std_logic lab=REC}
C {devices/lab_pin.sym} 220 900 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 870 0 0 {name=l63 sig_type=std_logic lab=rec_n}
C {devices/lab_pin.sym} 220 930 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 900 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 900 0 0 {name=l65 sig_type=std_logic lab=REC}
C {devices/lab_pin.sym} 520 900 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 870 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 930 0 0 {name=l68 sig_type=std_logic lab=rec_n}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 900 0 0 {name=l69 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} 820 900 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 870 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 930 0 0 {name=l72 sig_type=std_logic lab=quench_n}
C {sky130_fd_pr/pfet_01v8.sym} 1100 900 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l73 sig_type=std_logic lab=rec_n}
C {devices/lab_pin.sym} 1120 900 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 870 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l76 sig_type=std_logic lab=quench_n}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l77 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l79 sig_type=std_logic lab=quench_n}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l80 sig_type=std_logic lab=stack2}
C {sky130_fd_pr/nfet_01v8.sym} 1700 900 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l81 sig_type=std_logic lab=rec_n}
C {devices/lab_pin.sym} 1720 900 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 870 0 0 {name=l83 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 1720 930 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l85 sig_type=std_logic lab=quench_n}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l87 sig_type=std_logic lab=quench}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 900 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2280 900 0 0 {name=l89 sig_type=std_logic lab=quench_n}
C {devices/lab_pin.sym} 2320 900 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 870 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 930 0 0 {name=l92 sig_type=std_logic lab=quench}
T {QUENCH AND RESET} 120 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l93 sig_type=std_logic lab=quench}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l96 sig_type=std_logic lab=IN}
T {quench N, stops near VDD minus Vt} 140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l97 sig_type=std_logic lab=quench_n}
C {devices/lab_pin.sym} 520 1200 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 1170 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 1230 0 0 {name=l100 sig_type=std_logic lab=IN}
T {quench P, lifts IN to VDD above Vex} 440 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M26 W=2 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l101 sig_type=std_logic lab=REC}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l103 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {reset, outpulls the quench P until it turns off} 740 1250 0 0 0.2 0.2 {}
T {WIRE ESTIMATES} 120 1410 0 0 0.3 0.3 {}
C {devices/capa.sym} 200 1500 0 0 {name=C1 m=1 value=1f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l105 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 500 1500 0 0 {name=C2 m=1 value=1f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 500 1470 0 0 {name=l107 sig_type=std_logic lab=stop_early}
C {devices/lab_pin.sym} 500 1530 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 800 1500 0 0 {name=C3 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l109 sig_type=std_logic lab=stop_n}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1100 1500 0 0 {name=C4 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 1100 1470 0 0 {name=l111 sig_type=std_logic lab=quench_n}
C {devices/lab_pin.sym} 1100 1530 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1400 1500 0 0 {name=C5 m=1 value=1f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 1400 1470 0 0 {name=l113 sig_type=std_logic lab=quench}
C {devices/lab_pin.sym} 1400 1530 0 0 {name=l114 sig_type=std_logic lab=VSS}
