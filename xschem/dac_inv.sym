v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 30 0 {}
L 4 -40 40 30 0 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -23 {}
L 4 0 23 0 60 {}
A 4 35 0 5 180 360 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VREFH dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {A} -55 -16 0 0 0.15 0.15 {}
T {Y} 55 -16 0 1 0.15 0.15 {}
T {VREFH} 5 -58 0 0 0.15 0.15 {}
T {VSS} 5 44 0 0 0.15 0.15 {}
T {@symname} -30 64 0 0 0.2 0.2 {}
T {@name} 20 -40 0 0 0.2 0.2 {}
