v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -170 100 -170 {}
L 4 100 -170 100 170 {}
L 4 100 170 -100 170 {}
L 4 -100 170 -100 -170 {}
L 4 -120 -150 -100 -150 {}
T {WL0} -95 -156 0 0 0.15 0.15 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=WL0 dir=in}
L 4 -120 -130 -100 -130 {}
T {WL1} -95 -136 0 0 0.15 0.15 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=WL1 dir=in}
L 4 -120 -110 -100 -110 {}
T {WL2} -95 -116 0 0 0.15 0.15 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=WL2 dir=in}
L 4 -120 -90 -100 -90 {}
T {WL3} -95 -96 0 0 0.15 0.15 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=WL3 dir=in}
L 4 -120 -70 -100 -70 {}
T {WL4} -95 -76 0 0 0.15 0.15 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=WL4 dir=in}
L 4 -120 -50 -100 -50 {}
T {WL5} -95 -56 0 0 0.15 0.15 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=WL5 dir=in}
L 4 -120 -30 -100 -30 {}
T {WL6} -95 -36 0 0 0.15 0.15 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=WL6 dir=in}
L 4 -120 -10 -100 -10 {}
T {WL7} -95 -16 0 0 0.15 0.15 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=WL7 dir=in}
L 4 100 -150 120 -150 {}
T {BL0} 95 -156 0 1 0.15 0.15 {}
B 5 117.5 -152.5 122.5 -147.5 {name=BL0 dir=inout}
L 4 100 -130 120 -130 {}
T {BL1} 95 -136 0 1 0.15 0.15 {}
B 5 117.5 -132.5 122.5 -127.5 {name=BL1 dir=inout}
L 4 100 -110 120 -110 {}
T {BL2} 95 -116 0 1 0.15 0.15 {}
B 5 117.5 -112.5 122.5 -107.5 {name=BL2 dir=inout}
L 4 100 -90 120 -90 {}
T {BL3} 95 -96 0 1 0.15 0.15 {}
B 5 117.5 -92.5 122.5 -87.5 {name=BL3 dir=inout}
L 4 100 -70 120 -70 {}
T {BL4} 95 -76 0 1 0.15 0.15 {}
B 5 117.5 -72.5 122.5 -67.5 {name=BL4 dir=inout}
L 4 100 -50 120 -50 {}
T {BL5} 95 -56 0 1 0.15 0.15 {}
B 5 117.5 -52.5 122.5 -47.5 {name=BL5 dir=inout}
L 4 100 -30 120 -30 {}
T {BL6} 95 -36 0 1 0.15 0.15 {}
B 5 117.5 -32.5 122.5 -27.5 {name=BL6 dir=inout}
L 4 100 -10 120 -10 {}
T {BL7} 95 -16 0 1 0.15 0.15 {}
B 5 117.5 -12.5 122.5 -7.5 {name=BL7 dir=inout}
L 4 100 10 120 10 {}
T {BLB0} 95 4 0 1 0.15 0.15 {}
B 5 117.5 7.5 122.5 12.5 {name=BLB0 dir=inout}
L 4 100 30 120 30 {}
T {BLB1} 95 24 0 1 0.15 0.15 {}
B 5 117.5 27.5 122.5 32.5 {name=BLB1 dir=inout}
L 4 100 50 120 50 {}
T {BLB2} 95 44 0 1 0.15 0.15 {}
B 5 117.5 47.5 122.5 52.5 {name=BLB2 dir=inout}
L 4 100 70 120 70 {}
T {BLB3} 95 64 0 1 0.15 0.15 {}
B 5 117.5 67.5 122.5 72.5 {name=BLB3 dir=inout}
L 4 100 90 120 90 {}
T {BLB4} 95 84 0 1 0.15 0.15 {}
B 5 117.5 87.5 122.5 92.5 {name=BLB4 dir=inout}
L 4 100 110 120 110 {}
T {BLB5} 95 104 0 1 0.15 0.15 {}
B 5 117.5 107.5 122.5 112.5 {name=BLB5 dir=inout}
L 4 100 130 120 130 {}
T {BLB6} 95 124 0 1 0.15 0.15 {}
B 5 117.5 127.5 122.5 132.5 {name=BLB6 dir=inout}
L 4 100 150 120 150 {}
T {BLB7} 95 144 0 1 0.15 0.15 {}
B 5 117.5 147.5 122.5 152.5 {name=BLB7 dir=inout}
L 4 0 -170 0 -190 {}
T {VDD} 5 -168 0 0 0.15 0.15 {}
B 5 -2.5 -192.5 2.5 -187.5 {name=VDD dir=inout}
L 4 0 170 0 190 {}
T {VSS} 5 156 0 0 0.15 0.15 {}
B 5 -2.5 187.5 2.5 192.5 {name=VSS dir=inout}
T {@symname} -30 140 0 0 0.25 0.25 {}
T {@name} 105 -190 0 0 0.25 0.25 {}
T {written by xschem/array8x8.py; run it again rather than editing this file} -100 210 0 0 0.1 0.1 {}
