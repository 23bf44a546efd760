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
C {devices/lab_pin.sym} 520 -410 0 0 {name=l14 lab=STOP}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l15 lab=F0}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l17 lab=VSS}
C {sampler.sym} 600 -150 0 0 {name=xsample1}
C {devices/lab_pin.sym} 520 -190 0 0 {name=l18 lab=N1}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l19 lab=VREF}
C {devices/lab_pin.sym} 520 -110 0 0 {name=l20 lab=STOP}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l21 lab=F1}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l23 lab=VSS}
C {sampler.sym} 600 150 0 0 {name=xsample2}
C {devices/lab_pin.sym} 520 110 0 0 {name=l24 lab=N2}
C {devices/lab_pin.sym} 520 150 0 0 {name=l25 lab=VREF}
C {devices/lab_pin.sym} 520 190 0 0 {name=l26 lab=STOP}
C {devices/lab_pin.sym} 680 150 0 0 {name=l27 lab=F2}
C {devices/lab_pin.sym} 600 70 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 600 230 0 0 {name=l29 lab=VSS}
C {sampler.sym} 600 450 0 0 {name=xsample3}
C {devices/lab_pin.sym} 520 410 0 0 {name=l30 lab=N3}
C {devices/lab_pin.sym} 520 450 0 0 {name=l31 lab=VREF}
C {devices/lab_pin.sym} 520 490 0 0 {name=l32 lab=STOP}
C {devices/lab_pin.sym} 680 450 0 0 {name=l33 lab=F3}
C {devices/lab_pin.sym} 600 370 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 600 530 0 0 {name=l35 lab=VSS}
T {one sampler per node, same orientation, so every node sees the same input load} 700 -560 0 0 0.2 0.2 {}
