v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -120 120 -90 {lab=VREFH}
N 120 -60 150 -60 {lab=VREFH}
N 80 -60 80 0 {lab=A}
N 80 0 80 60 {lab=A}
N 40 0 80 0 {lab=A}
N 120 -30 120 0 {lab=Y}
N 120 0 120 30 {lab=Y}
N 120 0 180 0 {lab=Y}
N 120 60 150 60 {lab=VSS}
N 120 90 120 120 {lab=VSS}
C {ipin.sym} -140 -120 0 0 {name=p1 lab=A}
C {opin.sym} -120 -90 0 0 {name=p2 lab=Y}
C {iopin.sym} -140 -60 0 0 {name=p3 lab=VREFH}
C {iopin.sym} -140 -30 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -60 0 0 {name=pull_up
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=pull_down
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -120 3 1 {name=p5 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 150 -60 0 1 {name=p6 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 40 0 0 0 {name=p7 sig_type=std_logic lab=A}
C {lab_pin.sym} 180 0 0 1 {name=p8 sig_type=std_logic lab=Y}
C {lab_pin.sym} 150 60 0 1 {name=p9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 120 1 0 {name=p10 sig_type=std_logic lab=VSS}
