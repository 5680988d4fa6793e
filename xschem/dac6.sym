v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
T {D[5]} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=D[5] dir=in}
L 4 -100 -30 -80 -30 {}
T {D[4]} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=D[4] dir=in}
L 4 -100 -10 -80 -10 {}
T {D[3]} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=D[3] dir=in}
L 4 -100 10 -80 10 {}
T {D[2]} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=D[2] dir=in}
L 4 -100 30 -80 30 {}
T {D[1]} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=D[1] dir=in}
L 4 -100 50 -80 50 {}
T {D[0]} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=D[0] dir=in}
L 4 80 0 100 0 {}
T {VOUT} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=VOUT dir=out}
L 4 -40 70 -40 90 {}
T {VREFH} -37 56 0 0 0.12 0.12 {}
B 5 -42.5 87.5 -37.5 92.5 {name=VREFH dir=inout}
L 4 0 70 0 90 {}
T {VREFL} 3 56 0 0 0.12 0.12 {}
B 5 -2.5 87.5 2.5 92.5 {name=VREFL dir=inout}
L 4 40 70 40 90 {}
T {VSS} 43 56 0 0 0.12 0.12 {}
B 5 37.5 87.5 42.5 92.5 {name=VSS dir=inout}
T {@symname} -30 -100 0 0 0.25 0.25 {}
T {@name} 85 -90 0 0 0.25 0.25 {}
T {written by xschem/dac6.py from the design point; run it again rather than editing this file} -80 110 0 0 0.1 0.1 {}
