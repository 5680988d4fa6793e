v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -80 120 -50 {lab=BL}
N 60 -20 80 -20 {lab=WL}
N 120 -20 150 -20 {lab=VSS}
N 120 10 120 40 {lab=q}
N 320 -160 320 -130 {lab=VDD}
N 320 -100 350 -100 {lab=VDD}
N 260 -100 280 -100 {lab=qb}
N 260 -100 260 60 {lab=qb}
N 260 60 280 60 {lab=qb}
N 320 -70 320 30 {lab=q}
N 320 60 350 60 {lab=VSS}
N 320 90 320 120 {lab=VSS}
N 480 -160 480 -130 {lab=VDD}
N 450 -100 480 -100 {lab=VDD}
N 520 -100 540 -100 {lab=q}
N 540 -100 540 60 {lab=q}
N 520 60 540 60 {lab=q}
N 480 -70 480 30 {lab=qb}
N 450 60 480 60 {lab=VSS}
N 480 90 480 120 {lab=VSS}
N 680 -80 680 -50 {lab=BLB}
N 720 -20 740 -20 {lab=WL}
N 650 -20 680 -20 {lab=VSS}
N 680 10 680 40 {lab=qb}
C {iopin.sym} -140 -160 0 0 {name=p1 lab=BL}
C {iopin.sym} -140 -130 0 0 {name=p2 lab=BLB}
C {ipin.sym} -140 -100 0 0 {name=p3 lab=WL}
C {iopin.sym} -140 -70 0 0 {name=p4 lab=VDD}
C {iopin.sym} -140 -40 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -20 0 0 {name=pg1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -80 3 1 {name=p6 sig_type=std_logic lab=BL}
C {lab_pin.sym} 60 -20 0 0 {name=p7 sig_type=std_logic lab=WL}
C {lab_pin.sym} 150 -20 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 120 40 1 0 {name=p9 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=pu1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=pd1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -160 3 1 {name=p10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 350 -100 0 1 {name=p11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 350 60 0 1 {name=p12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 120 1 0 {name=p13 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 320 -20 0 1 {name=p14 sig_type=std_logic lab=q}
C {lab_wire.sym} 260 -20 0 0 {name=p15 sig_type=std_logic lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 1 {name=pu2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 1 {name=pd2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 -160 3 1 {name=p16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 450 -100 0 0 {name=p17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 450 60 0 0 {name=p18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 120 1 0 {name=p19 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 480 -20 0 0 {name=p20 sig_type=std_logic lab=qb}
C {lab_wire.sym} 540 -20 0 1 {name=p21 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -20 0 1 {name=pg2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 -80 3 1 {name=p22 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 740 -20 0 1 {name=p23 sig_type=std_logic lab=WL}
C {lab_pin.sym} 650 -20 0 0 {name=p24 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 680 40 1 0 {name=p25 sig_type=std_logic lab=qb}
