.subckt bitcell BL BLB WL VDD VSS
Xpd1 q qb VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
Xpd2 qb q VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
Xpu1 q qb VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
Xpu2 qb q VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
Xpg1 BL WL q VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
Xpg2 BLB WL qb VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ends
