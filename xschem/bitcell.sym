v {xschem version=3.4.7 file_version=1.2}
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
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=BL dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=BLB dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=WL dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {BL} -55 -26 0 0 0.2 0.2 {}
T {BLB} 55 -26 0 1 0.2 0.2 {}
T {WL} -55 14 0 0 0.2 0.2 {}
T {VDD} -11 -55 0 0 0.2 0.2 {}
T {VSS} -10 43 0 0 0.2 0.2 {}
T {@symname} -30 66 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.25 0.25 {}
