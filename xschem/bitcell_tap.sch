v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -30 120 -60 {lab=VSS}
N 60 0 80 0 {lab=VDD}
N 120 0 150 0 {lab=VSS}
N 120 30 120 60 {lab=VSS}
C {iopin.sym} -60 -60 0 0 {name=p1 lab=VDD}
C {iopin.sym} -60 -30 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=dcap
l=0.3u
w=0.31u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -60 3 1 {name=p3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 0 0 0 {name=p4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 150 0 0 1 {name=p5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 60 1 0 {name=p6 sig_type=std_logic lab=VSS}
