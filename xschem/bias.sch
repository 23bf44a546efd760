v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 200 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} -200 240 0 0 {name=p2 lab=PD}
C {devices/ipin.sym} -200 280 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -200 320 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} -200 360 0 0 {name=p5 lab=VBP}
C {devices/opin.sym} -200 400 0 0 {name=p6 lab=VREF}
C {devices/iopin.sym} -200 440 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -200 480 0 0 {name=p8 lab=VSS}
T {POWER-DOWN} 200 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPI W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 230 0 0 {name=l2 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 180 200 0 0 {name=l3 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {PD inverter} 120 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 170 0 0 {name=l5 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 520 230 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 200 0 0 {name=l7 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 520 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {PD inverter} 420 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MPARK W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 230 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 780 200 0 0 {name=l11 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 820 200 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {parks IREF at VDD, wide so IREF sits within 20 mV of VDD at ff, 85 C} 720 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MNIN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l13 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l15 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {opens the mirror input, with MPIN as a pass gate} 1020 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MNOFF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l17 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l19 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {holds VBN low in power-down} 1320 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MPOFF W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l23 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {holds VBP high in power-down} 1620 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 200 0 0 {name=MPIN W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l201 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l202 sig_type=std_logic lab=IM}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l203 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l204 sig_type=std_logic lab=VDD}
T {lvt pass half, keeps IREF below VDD at 1.62 V and -20 C} 1920 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 200 0 0 {name=MPIN2 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 170 0 0 {name=l205 sig_type=std_logic lab=IM}
C {devices/lab_pin.sym} 2320 230 0 0 {name=l206 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l207 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l208 sig_type=std_logic lab=VDD}
T {stacked pass half, cuts the leak from the parked IREF into VBN at ff, 85 C} 2220 250 0 0 0.2 0.2 {}
T {MIRROR} 200 320 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MN0 W=1.2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 470 0 0 {name=l25 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 220 530 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 500 0 0 {name=l27 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 220 500 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {diode for IREF and the divider, L as the starving NMOS. W is the period knob, 6.3x below the starving NMOS} 120 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MN1 W=4.4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 470 0 0 {name=l29 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 520 530 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 500 0 0 {name=l31 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 520 500 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {3.7 times the diode current, a stiff VBP line that settles by EN at ss, 1.62 V and -20 C} 420 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MP0 W=13.2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 470 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 530 0 0 {name=l34 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 780 500 0 0 {name=l35 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 820 500 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {VBP diode, L as the starving PMOS, 2.1x below the stage} 720 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 500 0 0 {name=CBN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l37 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1100 530 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {absorbs what the dummies leave of the start charge, 30 um still settles by EN at ss, -20 C} 1020 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 500 0 0 {name=CBP model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 470 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 530 0 0 {name=l40 sig_type=std_logic lab=VBP}
T {absorbs what the dummies leave of the start charge, twice the old area with twice the branch current keeps the line time constant} 1320 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 500 0 0 {name=MPRS W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l42 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l43 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {opens the divider from VDD in power-down, VBN is held low} 1620 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 500 0 0 {name=RSUP1 L=32.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 470 0 0 {name=l300 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 2000 530 0 0 {name=l301 sig_type=std_logic lab=RS1}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l302 sig_type=std_logic lab=VSS}
T {upper divider arm, unit 32.5 um} 1920 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 500 0 0 {name=RSUP2 L=32.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 470 0 0 {name=l303 sig_type=std_logic lab=RS1}
C {devices/lab_pin.sym} 2300 530 0 0 {name=l304 sig_type=std_logic lab=RS2}
C {devices/lab_pin.sym} 2280 500 0 0 {name=l305 sig_type=std_logic lab=VSS}
T {upper divider arm, unit 32.5 um} 2220 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 500 0 0 {name=RSUP3 L=32.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 470 0 0 {name=l306 sig_type=std_logic lab=RS2}
C {devices/lab_pin.sym} 2600 530 0 0 {name=l307 sig_type=std_logic lab=RS3}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l308 sig_type=std_logic lab=VSS}
T {upper divider arm, unit 32.5 um} 2520 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 500 0 0 {name=RSUP4 L=32.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 470 0 0 {name=l309 sig_type=std_logic lab=RS3}
C {devices/lab_pin.sym} 2900 530 0 0 {name=l310 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2880 500 0 0 {name=l311 sig_type=std_logic lab=VSS}
T {upper divider arm, unit 32.5 um} 2820 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 500 0 0 {name=RDN1 L=32.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 470 0 0 {name=l320 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 3200 530 0 0 {name=l321 sig_type=std_logic lab=RD1}
C {devices/lab_pin.sym} 3180 500 0 0 {name=l322 sig_type=std_logic lab=VSS}
T {lower divider arm, unit 32.5 um} 3120 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 500 0 0 {name=RDN2 L=32.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 470 0 0 {name=l323 sig_type=std_logic lab=RD1}
C {devices/lab_pin.sym} 3500 530 0 0 {name=l324 sig_type=std_logic lab=RD2}
C {devices/lab_pin.sym} 3480 500 0 0 {name=l325 sig_type=std_logic lab=VSS}
T {lower divider arm, unit 32.5 um} 3420 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 500 0 0 {name=RDN3 L=32.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3800 470 0 0 {name=l326 sig_type=std_logic lab=RD2}
C {devices/lab_pin.sym} 3800 530 0 0 {name=l327 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3780 500 0 0 {name=l328 sig_type=std_logic lab=VSS}
T {lower divider arm, unit 32.5 um} 3720 550 0 0 0.2 0.2 {}
T {SUPPLY DIVIDER} 2000 320 0 0 0.4 0.4 {}
T {four units from VDD and three to VSS put the Thevenin source near VBN at 1.8 V,
so the poly corner moves only the supply slope of the diode current} 2000 380 0 0 0.2 0.2 {}
T {START CHARGE DUMMIES} 200 620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MPE1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 770 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 830 0 0 {name=l49 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 180 800 0 0 {name=l50 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 220 800 0 0 {name=l51 sig_type=std_logic lab=VDD}
T {drives the dummy drains from EN} 120 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MNE1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 770 0 0 {name=l52 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 520 830 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 800 0 0 {name=l54 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 520 800 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {drives the dummy drains from EN} 420 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MPE2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 770 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 830 0 0 {name=l57 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 780 800 0 0 {name=l58 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 820 800 0 0 {name=l59 sig_type=std_logic lab=VDD}
T {drives the dummy drains from EN} 720 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=MNE2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l60 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l62 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {drives the dummy drains from EN} 1020 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MDN W=3.0 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l64 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l66 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {saturated before EN, triode after, cancels the starving NMOS charge} 1320 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 800 0 0 {name=MDP W=6.2 L=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 770 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 830 0 0 {name=l69 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l70 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1720 800 0 0 {name=l71 sig_type=std_logic lab=VDD}
T {saturated before EN, triode after, cancels the starving PMOS charge. hvt so it cancels less at ss, -20 C, where the samplers slow the first periods. 6.2 um centres period 2 between slow and fast} 1620 850 0 0 0.2 0.2 {}
T {VREF DIVIDER} 200 920 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MPDIV W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l73 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l74 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l75 sig_type=std_logic lab=VDD}
T {opens the divider in power-down} 120 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1100 0 0 {name=RTOP L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1070 0 0 {name=l76 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 500 1130 0 0 {name=l77 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {8 uA divider, equal halves} 420 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1100 0 0 {name=RBOT L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l79 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l80 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {8 uA divider, equal halves} 720 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1100 0 0 {name=MNDIV W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1070 0 0 {name=l82 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 1120 1130 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l84 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1120 1100 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {opens the divider in power-down} 1020 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1100 0 0 {name=CREF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1070 0 0 {name=l86 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1400 1130 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {holds VREF against sampler kickback} 1320 1150 0 0 0.2 0.2 {}
