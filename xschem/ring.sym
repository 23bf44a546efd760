v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 180 {}
L 4 120 180 -120 180 {}
L 4 -120 180 -120 -180 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 120 -100 140 -100 {}
L 4 120 -60 140 -60 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 120 80 140 80 {}
L 4 120 120 140 120 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=EN dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VBN dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VBP dir=in}
B 5 137.5 -102.5 142.5 -97.5 {name=N0 dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=N1 dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=N2 dir=out}
B 5 137.5 17.5 142.5 22.5 {name=N3 dir=out}
B 5 137.5 77.5 142.5 82.5 {name=CLK0 dir=out}
B 5 137.5 117.5 142.5 122.5 {name=CLK4 dir=out}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} -40 -200 0 0 0.2 0.2 {}
T {EN} -110 -110 0 0 0.2 0.2 {}
T {VBN} -110 -70 0 0 0.2 0.2 {}
T {VBP} -110 -30 0 0 0.2 0.2 {}
T {N0} 80 -110 0 0 0.2 0.2 {}
T {N1} 80 -70 0 0 0.2 0.2 {}
T {N2} 80 -30 0 0 0.2 0.2 {}
T {N3} 80 10 0 0 0.2 0.2 {}
T {CLK0} 70 70 0 0 0.2 0.2 {}
T {CLK4} 70 110 0 0 0.2 0.2 {}
T {VDD} 5 -175 0 0 0.2 0.2 {}
T {VSS} 5 160 0 0 0.2 0.2 {}
