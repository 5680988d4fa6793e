v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -120 120 -90 {lab=A}
N 80 -60 40 -60 {lab=EN}
N 120 -60 150 -60 {lab=VSS}
N 120 -30 120 0 {lab=B}
N 120 0 120 30 {lab=B}
N 120 0 180 0 {lab=B}
N 80 60 40 60 {lab=ENB}
N 120 60 150 60 {lab=VREFH}
N 120 90 120 120 {lab=A}
C {iopin.sym} -140 -150 0 0 {name=p1 lab=A}
C {iopin.sym} -140 -120 0 0 {name=p2 lab=B}
C {ipin.sym} -140 -90 0 0 {name=p3 lab=EN}
C {ipin.sym} -140 -60 0 0 {name=p4 lab=ENB}
C {iopin.sym} -140 -30 0 0 {name=p5 lab=VREFH}
C {iopin.sym} -140 0 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=pass_n
l=0.13u
w=4.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 60 0 0 {name=pass_p
l=0.13u
w=4.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -120 3 1 {name=p7 sig_type=std_logic lab=A}
C {lab_pin.sym} 40 -60 0 0 {name=p8 sig_type=std_logic lab=EN}
C {lab_pin.sym} 150 -60 0 1 {name=p9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 1 {name=p10 sig_type=std_logic lab=B}
C {lab_pin.sym} 40 60 0 0 {name=p11 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 150 60 0 1 {name=p12 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 120 120 1 0 {name=p13 sig_type=std_logic lab=A}
