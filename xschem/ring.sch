v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 200 0 0 {name=p1 lab=EN}
C {devices/ipin.sym} -200 240 0 0 {name=p2 lab=VBN}
C {devices/ipin.sym} -200 280 0 0 {name=p3 lab=VBP}
C {devices/opin.sym} -200 320 0 0 {name=p4 lab=N0}
C {devices/opin.sym} -200 360 0 0 {name=p5 lab=N1}
C {devices/opin.sym} -200 400 0 0 {name=p6 lab=N2}
C {devices/opin.sym} -200 440 0 0 {name=p7 lab=N3}
C {devices/opin.sym} -200 480 0 0 {name=p8 lab=CLK0}
C {devices/opin.sym} -200 520 0 0 {name=p9 lab=CLK4}
C {devices/iopin.sym} -200 560 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -200 600 0 0 {name=p11 lab=VSS}
T {START CELL} 200 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MPA1 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 230 0 0 {name=l2 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=l3 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {lvt, same gate as a stage switch} 120 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 200 0 0 {name=MPA2 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 170 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 230 0 0 {name=l6 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 480 200 0 0 {name=l7 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 520 200 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {EN pull-up of the NAND} 420 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MNA1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 0 {name=l9 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l10 sig_type=std_logic lab=XS}
C {devices/lab_pin.sym} 780 200 0 0 {name=l11 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 820 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {lvt, half a stage switch to centre the NAND threshold} 720 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 200 0 0 {name=MNA2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l13 sig_type=std_logic lab=XS}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l15 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {EN series device, wide to stay out of the delay} 1020 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MPS0 W=24.025 L=0.5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l18 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l19 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {trimmed on the drawn core: N0 edges one stage delay after N3 with the NAND} 1320 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 200 0 0 {name=MPW0 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l21 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l22 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l23 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {lvt switch as in the stages} 1620 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=MNW0 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l25 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l26 sig_type=std_logic lab=Q0}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l27 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {lvt switch as in the stages} 1920 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=MNS0 W=10.88 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 170 0 0 {name=l29 sig_type=std_logic lab=Q0}
C {devices/lab_pin.sym} 2320 230 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l31 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {trimmed on the drawn core: N0 edges one stage delay after N3 with the NAND} 2220 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MNL3 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 170 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 230 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l35 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {gate load that evens N3 with the other nodes} 2520 250 0 0 0.2 0.2 {}
T {STARVED STAGES} 200 320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MPS1 W=21.27 L=0.5 nf=6 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 470 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 530 0 0 {name=l38 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 180 500 0 0 {name=l39 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 220 500 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {3.5x the VBP diode, rise delay equal to fall on the drawn core} 120 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 500 0 0 {name=MPW1 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 470 0 0 {name=l41 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 520 530 0 0 {name=l42 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 480 500 0 0 {name=l43 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 520 500 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {lvt and wide so it never limits at ss, -20 C, 1.62 V} 420 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=MNW1 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 470 0 0 {name=l45 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 820 530 0 0 {name=l46 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 780 500 0 0 {name=l47 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 820 500 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {lvt and wide so it never limits at ss, -20 C, 1.62 V} 720 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=MNS1 W=8.67 L=0.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l49 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l51 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {4.4x the VBN diode, fall delay equal to rise on the drawn core} 1020 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=MPS2 W=21.27 L=0.5 nf=6 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l54 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l55 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {3.5x the VBP diode, rise delay equal to fall on the drawn core} 1320 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 500 0 0 {name=MPW2 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l57 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l58 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l59 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {lvt and wide so it never limits at ss, -20 C, 1.62 V} 1620 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 500 0 0 {name=MNW2 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l61 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l62 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l63 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {lvt and wide so it never limits at ss, -20 C, 1.62 V} 1920 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 500 0 0 {name=MNS2 W=8.67 L=0.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 470 0 0 {name=l65 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 2320 530 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2280 500 0 0 {name=l67 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2320 500 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {4.4x the VBN diode, fall delay equal to rise on the drawn core} 2220 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 500 0 0 {name=MPS3 W=21.27 L=0.5 nf=6 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 470 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 530 0 0 {name=l70 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l71 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2620 500 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {3.5x the VBP diode, rise delay equal to fall on the drawn core} 2520 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 500 0 0 {name=MPW3 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2920 470 0 0 {name=l73 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 2920 530 0 0 {name=l74 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 2880 500 0 0 {name=l75 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2920 500 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {lvt and wide so it never limits at ss, -20 C, 1.62 V} 2820 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 800 0 0 {name=MNW3 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 770 0 0 {name=l77 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 220 830 0 0 {name=l78 sig_type=std_logic lab=Q3}
C {devices/lab_pin.sym} 180 800 0 0 {name=l79 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 220 800 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {lvt and wide so it never limits at ss, -20 C, 1.62 V} 120 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MNS3 W=8.67 L=0.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 770 0 0 {name=l81 sig_type=std_logic lab=Q3}
C {devices/lab_pin.sym} 520 830 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 800 0 0 {name=l83 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 520 800 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {4.4x the VBN diode, fall delay equal to rise on the drawn core} 420 850 0 0 0.2 0.2 {}
T {REST STATE} 200 920 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MPEN W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l86 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l87 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {EN inverter for the bypass switches} 120 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1100 0 0 {name=MNEN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l89 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 520 1130 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l91 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 520 1100 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {EN inverter for the bypass switches} 420 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=MPR0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l94 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l95 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {bypass holds 0101 while EN is low} 720 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1100 0 0 {name=MNR0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1070 0 0 {name=l97 sig_type=std_logic lab=Q0}
C {devices/lab_pin.sym} 1120 1130 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l99 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1120 1100 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {bypass holds 0101 while EN is low} 1020 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=MPR1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l102 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l103 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {bypass holds 0101 while EN is low} 1320 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1100 0 0 {name=MNR1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 1070 0 0 {name=l105 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 1720 1130 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=l107 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1720 1100 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {bypass holds 0101 while EN is low} 1620 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1100 0 0 {name=MPR2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1070 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 1130 0 0 {name=l110 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l111 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2020 1100 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {bypass holds 0101 while EN is low} 1920 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1100 0 0 {name=MNR2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 1070 0 0 {name=l113 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 2320 1130 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2280 1100 0 0 {name=l115 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2320 1100 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {bypass holds 0101 while EN is low} 2220 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1100 0 0 {name=MPR3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 1070 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 1130 0 0 {name=l118 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 2580 1100 0 0 {name=l119 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2620 1100 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {bypass holds 0101 while EN is low} 2520 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1100 0 0 {name=MNR3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2920 1070 0 0 {name=l121 sig_type=std_logic lab=Q3}
C {devices/lab_pin.sym} 2920 1130 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2880 1100 0 0 {name=l123 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2920 1100 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {bypass holds 0101 while EN is low} 2820 1150 0 0 0.2 0.2 {}
T {NODE BUFFERS} 200 1220 0 0 0.4 0.4 {}
T {N1 to N3 buffers copy N0's first stage and its next loads, without the clock drivers, to save their switching current} 200 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MPB0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l126 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l127 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {same first stage on every node} 120 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1400 0 0 {name=MNB0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1370 0 0 {name=l129 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 520 1430 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l131 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 520 1400 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {same first stage on every node} 420 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MNT0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l133 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l134 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {pass gate matches the CLK4 inverter delay} 720 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1400 0 0 {name=MPT0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1370 0 0 {name=l137 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 1120 1430 0 0 {name=l138 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 1080 1400 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 1400 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {pass gate matches the CLK4 inverter delay} 1020 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1400 0 0 {name=MPM0 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l142 sig_type=std_logic lab=M0}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l143 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {CLK4 inverter} 1320 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1400 0 0 {name=MNM0 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 1370 0 0 {name=l145 sig_type=std_logic lab=M0}
C {devices/lab_pin.sym} 1720 1430 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 1400 0 0 {name=l147 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 1720 1400 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {CLK4 inverter} 1620 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1400 0 0 {name=MPC0 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1370 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 1430 0 0 {name=l150 sig_type=std_logic lab=CLK0}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l151 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 2020 1400 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {drives 25 fF of clock} 1920 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1400 0 0 {name=MNC0 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 1370 0 0 {name=l153 sig_type=std_logic lab=CLK0}
C {devices/lab_pin.sym} 2320 1430 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2280 1400 0 0 {name=l155 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 2320 1400 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {drives 25 fF of clock} 2220 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1400 0 0 {name=MPD0 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 1370 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 1430 0 0 {name=l158 sig_type=std_logic lab=CLK4}
C {devices/lab_pin.sym} 2580 1400 0 0 {name=l159 sig_type=std_logic lab=M0}
C {devices/lab_pin.sym} 2620 1400 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {drives 25 fF of clock} 2520 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1400 0 0 {name=MND0 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2920 1370 0 0 {name=l161 sig_type=std_logic lab=CLK4}
C {devices/lab_pin.sym} 2920 1430 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2880 1400 0 0 {name=l163 sig_type=std_logic lab=M0}
C {devices/lab_pin.sym} 2920 1400 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {drives 25 fF of clock} 2820 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1700 0 0 {name=MPB1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1670 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l166 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l167 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 220 1700 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {same first stage on every node} 120 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1700 0 0 {name=MNB1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1670 0 0 {name=l169 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 520 1730 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 1700 0 0 {name=l171 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 520 1700 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {same first stage on every node} 420 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1700 0 0 {name=MNT1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1670 0 0 {name=l173 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 820 1730 0 0 {name=l174 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1700 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {pass gate matches the CLK4 inverter delay} 720 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1700 0 0 {name=MPT1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1670 0 0 {name=l177 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1120 1730 0 0 {name=l178 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1080 1700 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 1700 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {pass gate matches the CLK4 inverter delay} 1020 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1700 0 0 {name=MPM1 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1670 0 0 {name=l181 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1730 0 0 {name=l182 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 1700 0 0 {name=l183 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1420 1700 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {gate load only, drains on the rails} 1320 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1700 0 0 {name=MNM1 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 1670 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 1730 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 1700 0 0 {name=l187 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1720 1700 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {gate load only, drains on the rails} 1620 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2000 0 0 {name=MPB2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1970 0 0 {name=l205 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 2030 0 0 {name=l206 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l207 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l208 sig_type=std_logic lab=VDD}
T {same first stage on every node} 120 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 2000 0 0 {name=MNB2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1970 0 0 {name=l209 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 520 2030 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 2000 0 0 {name=l211 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 520 2000 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {same first stage on every node} 420 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=MNT2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1970 0 0 {name=l213 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 820 2030 0 0 {name=l214 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l215 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {pass gate matches the CLK4 inverter delay} 720 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2000 0 0 {name=MPT2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1970 0 0 {name=l217 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1120 2030 0 0 {name=l218 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1080 2000 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 2000 0 0 {name=l220 sig_type=std_logic lab=VDD}
T {pass gate matches the CLK4 inverter delay} 1020 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2000 0 0 {name=MPM2 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1970 0 0 {name=l221 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 2030 0 0 {name=l222 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l223 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l224 sig_type=std_logic lab=VDD}
T {gate load only, drains on the rails} 1320 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2000 0 0 {name=MNM2 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 1970 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 2030 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 2000 0 0 {name=l227 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1720 2000 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {gate load only, drains on the rails} 1620 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2300 0 0 {name=MPB3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2270 0 0 {name=l245 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 2330 0 0 {name=l246 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 180 2300 0 0 {name=l247 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 220 2300 0 0 {name=l248 sig_type=std_logic lab=VDD}
T {same first stage on every node} 120 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 2300 0 0 {name=MNB3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 2270 0 0 {name=l249 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 520 2330 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 2300 0 0 {name=l251 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 520 2300 0 0 {name=l252 sig_type=std_logic lab=VSS}
T {same first stage on every node} 420 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2300 0 0 {name=MNT3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2270 0 0 {name=l253 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 820 2330 0 0 {name=l254 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 780 2300 0 0 {name=l255 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 2300 0 0 {name=l256 sig_type=std_logic lab=VSS}
T {pass gate matches the CLK4 inverter delay} 720 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2300 0 0 {name=MPT3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 2270 0 0 {name=l257 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1120 2330 0 0 {name=l258 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 1080 2300 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 2300 0 0 {name=l260 sig_type=std_logic lab=VDD}
T {pass gate matches the CLK4 inverter delay} 1020 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2300 0 0 {name=MPM3 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 2270 0 0 {name=l261 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 2330 0 0 {name=l262 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 2300 0 0 {name=l263 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1420 2300 0 0 {name=l264 sig_type=std_logic lab=VDD}
T {gate load only, drains on the rails} 1320 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2300 0 0 {name=MNM3 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 2270 0 0 {name=l265 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 2330 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 2300 0 0 {name=l267 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1720 2300 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {gate load only, drains on the rails} 1620 2350 0 0 0.2 0.2 {}
