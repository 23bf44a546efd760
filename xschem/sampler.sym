v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IN dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=REF dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=CLK dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=F dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {IN} -55 -47 0 0 0.2 0.2 {}
T {REF} -55 -7 0 0 0.2 0.2 {}
T {CLK} -55 33 0 0 0.2 0.2 {}
T {F} 42 -7 0 0 0.2 0.2 {}
T {VDD} 5 -57 0 0 0.2 0.2 {}
T {VSS} 5 43 0 0 0.2 0.2 {}
T {@symname} -30 -90 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
