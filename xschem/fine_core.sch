v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -600 0 0 {name=p1 lab=EN}
C {devices/ipin.sym} -700 -560 0 0 {name=p2 lab=STOP}
C {devices/ipin.sym} -700 -520 0 0 {name=p3 lab=VBN}
C {devices/ipin.sym} -700 -480 0 0 {name=p4 lab=VBP}
C {devices/ipin.sym} -700 -440 0 0 {name=p5 lab=VREF}
C {devices/opin.sym} -700 -400 0 0 {name=p6 lab=F0}
C {devices/opin.sym} -700 -360 0 0 {name=p7 lab=F1}
C {devices/opin.sym} -700 -320 0 0 {name=p8 lab=F2}
C {devices/opin.sym} -700 -280 0 0 {name=p9 lab=F3}
C {devices/opin.sym} -700 -240 0 0 {name=p10 lab=CLK0}
C {devices/opin.sym} -700 -200 0 0 {name=p11 lab=CLK4}
C {devices/iopin.sym} -700 -160 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -700 -120 0 0 {name=p13 lab=VSS}
C {ring.sym} 0 0 0 0 {name=xring}
C {devices/lab_pin.sym} -140 -100 0 0 {name=l1 lab=EN}
C {devices/lab_pin.sym} -140 -60 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} -140 -20 0 0 {name=l3 lab=VBP}
C {devices/lab_pin.sym} 140 -100 0 0 {name=l4 lab=N0}
C {devices/lab_pin.sym} 140 -60 0 0 {name=l5 lab=N1}
C {devices/lab_pin.sym} 140 -20 0 0 {name=l6 lab=N2}
C {devices/lab_pin.sym} 140 20 0 0 {name=l7 lab=N3}
C {devices/lab_pin.sym} 140 80 0 0 {name=l8 lab=CLK0}
C {devices/lab_pin.sym} 140 120 0 0 {name=l9 lab=CLK4}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 0 200 0 0 {name=l11 lab=VSS}
T {ring, node buffers and clock drivers} -120 230 0 0 0.25 0.25 {}
C {sampler.sym} 600 -450 0 0 {name=xsample0}
C {devices/lab_pin.sym} 520 -490 0 0 {name=l12 lab=N0}
C {devices/lab_pin.sym} 520 -450 0 0 {name=l13 lab=VREF}
C {devices/lab_pin.sym} 520 -410 0 0 {name=l14 lab=STOPG}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l15 lab=F0}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l17 lab=VSS}
C {sampler.sym} 600 -150 0 0 {name=xsample1}
C {devices/lab_pin.sym} 520 -190 0 0 {name=l18 lab=N1}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l19 lab=VREF}
C {devices/lab_pin.sym} 520 -110 0 0 {name=l20 lab=STOPG}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l21 lab=F1}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l23 lab=VSS}
C {sampler.sym} 600 150 0 0 {name=xsample2}
C {devices/lab_pin.sym} 520 110 0 0 {name=l24 lab=N2}
C {devices/lab_pin.sym} 520 150 0 0 {name=l25 lab=VREF}
C {devices/lab_pin.sym} 520 190 0 0 {name=l26 lab=STOPG}
C {devices/lab_pin.sym} 680 150 0 0 {name=l27 lab=F2}
C {devices/lab_pin.sym} 600 70 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 600 230 0 0 {name=l29 lab=VSS}
C {sampler.sym} 600 450 0 0 {name=xsample3}
C {devices/lab_pin.sym} 520 410 0 0 {name=l30 lab=N3}
C {devices/lab_pin.sym} 520 450 0 0 {name=l31 lab=VREF}
C {devices/lab_pin.sym} 520 490 0 0 {name=l32 lab=STOPG}
C {devices/lab_pin.sym} 680 450 0 0 {name=l33 lab=F3}
C {devices/lab_pin.sym} 600 370 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 600 530 0 0 {name=l35 lab=VSS}
T {one sampler per node, same orientation, so every node sees the same input load} 700 -560 0 0 0.2 0.2 {}
T {STOP DRIVER} -700 700 0 0 0.4 0.4 {}
T {the samplers decide only while STOP and EN are high, so their second-stage tails are off in power-down} -700 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 850 0 0 {name=MDP1 W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -580 820 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 880 0 0 {name=l101 sig_type=std_logic lab=STOPN}
C {devices/lab_pin.sym} -620 850 0 0 {name=l102 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} -580 850 0 0 {name=l103 sig_type=std_logic lab=VDD}
T {NAND pull-up} -680 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 850 0 0 {name=MDP2 W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 820 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 880 0 0 {name=l105 sig_type=std_logic lab=STOPN}
C {devices/lab_pin.sym} -320 850 0 0 {name=l106 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -280 850 0 0 {name=l107 sig_type=std_logic lab=VDD}
T {NAND pull-up} -380 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=MDN1 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 820 0 0 {name=l108 sig_type=std_logic lab=STOPN}
C {devices/lab_pin.sym} 20 880 0 0 {name=l109 sig_type=std_logic lab=DS}
C {devices/lab_pin.sym} -20 850 0 0 {name=l110 sig_type=std_logic lab=STOP}
C {devices/lab_pin.sym} 20 850 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {series pair, sized for the STOP delay at ss, 1.62 V} -80 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 850 0 0 {name=MDN2 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 820 0 0 {name=l112 sig_type=std_logic lab=DS}
C {devices/lab_pin.sym} 320 880 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 850 0 0 {name=l114 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 320 850 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {series pair, sized for the STOP delay at ss, 1.62 V} 220 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 850 0 0 {name=MDPI W=28 L=0.15 nf=2 mult=1 model=pfet_01v8_hvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 820 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 880 0 0 {name=l117 sig_type=std_logic lab=STOPG}
C {devices/lab_pin.sym} 580 850 0 0 {name=l118 sig_type=std_logic lab=STOPN}
C {devices/lab_pin.sym} 620 850 0 0 {name=l119 sig_type=std_logic lab=VDD}
T {drives the four-sampler tree (about 100 fF with its gates), high-threshold because it is off through power-down} 520 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 850 0 0 {name=MDNI W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 820 0 0 {name=l120 sig_type=std_logic lab=STOPG}
C {devices/lab_pin.sym} 920 880 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 850 0 0 {name=l122 sig_type=std_logic lab=STOPN}
C {devices/lab_pin.sym} 920 850 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {against the 28 um hvt PMOS, so STOPG falls about as fast as it rises} 820 900 0 0 0.2 0.2 {}
