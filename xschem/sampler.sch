v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MTAIL W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 220 230 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 200 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {tail sets integration current} 120 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MINP W=3 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 170 0 0 {name=l5 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 520 230 0 0 {name=l6 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 480 200 0 0 {name=l7 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 520 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {WL 1.8 for 3.5 mV pair sigma, keeps IN near 4 fF} 420 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MINN W=3 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 0 {name=l9 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 820 230 0 0 {name=l10 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 200 0 0 {name=l11 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 820 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {matched to MINP} 720 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MLNP W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l13 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l14 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l15 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {latch NMOS, about 0.1 of its offset reaches the input} 1020 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MLNN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l17 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l18 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l19 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MLPP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l22 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l23 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {latch PMOS, about 0.04 of its offset reaches the input} 1620 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MLPN W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 470 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 530 0 0 {name=l26 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 180 500 0 0 {name=l27 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 220 500 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=MRP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 470 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 530 0 0 {name=l30 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 480 500 0 0 {name=l31 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 520 500 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {output reset} 420 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MRN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 470 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 530 0 0 {name=l34 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 780 500 0 0 {name=l35 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 820 500 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 500 0 0 {name=MRXP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l38 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l39 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {drain reset clears the last decision} 1020 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=MRXN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l42 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l43 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 500 0 0 {name=MFP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l46 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l47 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {NAND pair holds F through reset} 1620 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MFP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 770 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 830 0 0 {name=l50 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 180 800 0 0 {name=l51 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 220 800 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MFN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 770 0 0 {name=l53 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 520 830 0 0 {name=l54 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 480 800 0 0 {name=l55 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 520 800 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MFN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 770 0 0 {name=l57 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 820 830 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 800 0 0 {name=l59 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 820 800 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {OP and ON drive the lower NMOS, so both see the same gate load in either state of F} 720 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=MBP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l62 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l63 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MBP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l66 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l67 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 800 0 0 {name=MBN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 770 0 0 {name=l69 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1720 830 0 0 {name=l70 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l71 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1720 800 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MBN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l73 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l75 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 200 1400 0 0 {name=CWOP m=1 value=0.5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 200 1370 0 0 {name=l77 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 200 1430 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 400 1400 0 0 {name=CWON m=1 value=0.5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 400 1370 0 0 {name=l79 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 400 1430 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 600 1400 0 0 {name=CWXP m=1 value=0.3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l81 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 800 1400 0 0 {name=CWXN m=1 value=0.3f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 800 1370 0 0 {name=l83 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 800 1430 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1000 1400 0 0 {name=CWF m=1 value=0.5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 1000 1370 0 0 {name=l85 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1000 1430 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1200 1400 0 0 {name=CWFB m=1 value=0.5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l87 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {wire estimates} 200 1480 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 200 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -200 260 0 0 {name=p2 lab=REF}
C {devices/ipin.sym} -200 320 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -200 380 0 0 {name=p4 lab=F}
C {devices/iopin.sym} -200 440 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 500 0 0 {name=p6 lab=VSS}
