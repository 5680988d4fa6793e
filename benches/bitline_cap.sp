array8x8 bit-line capacitance, every bit line drained with 10 uA
* written by kelbit/droop.py (python -m kelbit.droop deck) with the bench devices of kelbit/pattern.py
* rows 0 to 7 are written first with the words that the array holds in the read of row 7 in cycle 7
* the first run drains every line, the second holds bl4, which faces bl3, at vdd while they drain
.param vdd=1.2

vdd vdd 0 {vdd}
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 vdd 0 array8x8

* precharge and equalise before each write and before the drain
vprecharge precharge 0
+ pwl(0p {vdd} 200p {vdd} 220p 0 580p 0 600p {vdd} 780p {vdd} 800p 0 1160p 0 1180p {vdd} 1360p {vdd}
+ 1380p 0 1740p 0 1760p {vdd} 1940p {vdd} 1960p 0 2320p 0 2340p {vdd} 2520p {vdd} 2540p 0 2900p 0
+ 2920p {vdd} 3100p {vdd} 3120p 0 3480p 0 3500p {vdd} 3680p {vdd} 3700p 0 4060p 0 4080p {vdd}
+ 4260p {vdd} 4280p 0 4640p 0 4660p {vdd} 4840p {vdd} 4860p 0 5880p 0)
Xpre_p pre precharge vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Xpre_n pre precharge 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xpre_bl0 bl0 pre vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xpre_blb0 blb0 pre vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xequalise0 bl0 pre blb0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xpre_bl1 bl1 pre vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xpre_blb1 blb1 pre vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xequalise1 bl1 pre blb1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xpre_bl2 bl2 pre vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xpre_blb2 blb2 pre vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xequalise2 bl2 pre blb2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xpre_bl3 bl3 pre vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xpre_blb3 blb3 pre vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xequalise3 bl3 pre blb3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xpre_bl4 bl4 pre vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xpre_blb4 blb4 pre vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xequalise4 bl4 pre blb4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xpre_bl5 bl5 pre vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xpre_blb5 blb5 pre vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xequalise5 bl5 pre blb5 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xpre_bl6 bl6 pre vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xpre_blb6 blb6 pre vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xequalise6 bl6 pre blb6 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xpre_bl7 bl7 pre vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xpre_blb7 blb7 pre vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xequalise7 bl7 pre blb7 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1

* word-line drivers, inputs active low
vword0 word0 0
+ pwl(0p {vdd} 270p {vdd} 290p 0 520p 0 540p {vdd} 5880p {vdd})
Xword_p0 wl0 word0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xword_n0 wl0 word0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vword1 word1 0
+ pwl(0p {vdd} 850p {vdd} 870p 0 1100p 0 1120p {vdd} 5880p {vdd})
Xword_p1 wl1 word1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xword_n1 wl1 word1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vword2 word2 0
+ pwl(0p {vdd} 1430p {vdd} 1450p 0 1680p 0 1700p {vdd} 5880p {vdd})
Xword_p2 wl2 word2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xword_n2 wl2 word2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vword3 word3 0
+ pwl(0p {vdd} 2010p {vdd} 2030p 0 2260p 0 2280p {vdd} 5880p {vdd})
Xword_p3 wl3 word3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xword_n3 wl3 word3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vword4 word4 0
+ pwl(0p {vdd} 2590p {vdd} 2610p 0 2840p 0 2860p {vdd} 5880p {vdd})
Xword_p4 wl4 word4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xword_n4 wl4 word4 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vword5 word5 0
+ pwl(0p {vdd} 3170p {vdd} 3190p 0 3420p 0 3440p {vdd} 5880p {vdd})
Xword_p5 wl5 word5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xword_n5 wl5 word5 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vword6 word6 0
+ pwl(0p {vdd} 3750p {vdd} 3770p 0 4000p 0 4020p {vdd} 5880p {vdd})
Xword_p6 wl6 word6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xword_n6 wl6 word6 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vword7 word7 0
+ pwl(0p {vdd} 4330p {vdd} 4350p 0 4580p 0 4600p {vdd} 5880p {vdd})
Xword_p7 wl7 word7 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xword_n7 wl7 word7 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* write drivers
vwrite_bl0 write_bl0 0
+ pwl(0p 0 1430p 0 1450p {vdd} 1680p {vdd} 1700p 0 2590p 0 2610p {vdd} 2840p {vdd} 2860p 0 3750p 0
+ 3770p {vdd} 4000p {vdd} 4020p 0 5880p 0)
Xwrite_bl0 bl0 write_bl0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_blb0 write_blb0 0
+ pwl(0p 0 270p 0 290p {vdd} 520p {vdd} 540p 0 850p 0 870p {vdd} 1100p {vdd} 1120p 0 2010p 0
+ 2030p {vdd} 2260p {vdd} 2280p 0 3170p 0 3190p {vdd} 3420p {vdd} 3440p 0 4330p 0 4350p {vdd}
+ 4580p {vdd} 4600p 0 5880p 0)
Xwrite_blb0 blb0 write_blb0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_bl1 write_bl1 0
+ pwl(0p 0 2010p 0 2030p {vdd} 2260p {vdd} 2280p 0 3170p 0 3190p {vdd} 3420p {vdd} 3440p 0 4330p 0
+ 4350p {vdd} 4580p {vdd} 4600p 0 5880p 0)
Xwrite_bl1 bl1 write_bl1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_blb1 write_blb1 0
+ pwl(0p 0 270p 0 290p {vdd} 520p {vdd} 540p 0 850p 0 870p {vdd} 1100p {vdd} 1120p 0 1430p 0
+ 1450p {vdd} 1680p {vdd} 1700p 0 2590p 0 2610p {vdd} 2840p {vdd} 2860p 0 3750p 0 3770p {vdd}
+ 4000p {vdd} 4020p 0 5880p 0)
Xwrite_blb1 blb1 write_blb1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_bl2 write_bl2 0
+ pwl(0p 0 270p 0 290p {vdd} 520p {vdd} 540p 0 2590p 0 2610p {vdd} 2840p {vdd} 2860p 0 3750p 0
+ 3770p {vdd} 4000p {vdd} 4020p 0 5880p 0)
Xwrite_bl2 bl2 write_bl2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_blb2 write_blb2 0
+ pwl(0p 0 850p 0 870p {vdd} 1100p {vdd} 1120p 0 1430p 0 1450p {vdd} 1680p {vdd} 1700p 0 2010p 0
+ 2030p {vdd} 2260p {vdd} 2280p 0 3170p 0 3190p {vdd} 3420p {vdd} 3440p 0 4330p 0 4350p {vdd}
+ 4580p {vdd} 4600p 0 5880p 0)
Xwrite_blb2 blb2 write_blb2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_bl3 write_bl3 0
+ pwl(0p 0 850p 0 870p {vdd} 1100p {vdd} 1120p 0 3170p 0 3190p {vdd} 3420p {vdd} 3440p 0 4330p 0
+ 4350p {vdd} 4580p {vdd} 4600p 0 5880p 0)
Xwrite_bl3 bl3 write_bl3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_blb3 write_blb3 0
+ pwl(0p 0 270p 0 290p {vdd} 520p {vdd} 540p 0 1430p 0 1450p {vdd} 1680p {vdd} 1700p 0 2010p 0
+ 2030p {vdd} 2260p {vdd} 2280p 0 2590p 0 2610p {vdd} 2840p {vdd} 2860p 0 3750p 0 3770p {vdd}
+ 4000p {vdd} 4020p 0 5880p 0)
Xwrite_blb3 blb3 write_blb3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_bl4 write_bl4 0
+ pwl(0p 0 270p 0 290p {vdd} 520p {vdd} 540p 0 1430p 0 1450p {vdd} 1680p {vdd} 1700p 0 3750p 0
+ 3770p {vdd} 4000p {vdd} 4020p 0 5880p 0)
Xwrite_bl4 bl4 write_bl4 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_blb4 write_blb4 0
+ pwl(0p 0 850p 0 870p {vdd} 1100p {vdd} 1120p 0 2010p 0 2030p {vdd} 2260p {vdd} 2280p 0 2590p 0
+ 2610p {vdd} 2840p {vdd} 2860p 0 3170p 0 3190p {vdd} 3420p {vdd} 3440p 0 4330p 0 4350p {vdd}
+ 4580p {vdd} 4600p 0 5880p 0)
Xwrite_blb4 blb4 write_blb4 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_bl5 write_bl5 0
+ pwl(0p 0 850p 0 870p {vdd} 1100p {vdd} 1120p 0 2010p 0 2030p {vdd} 2260p {vdd} 2280p 0 4330p 0
+ 4350p {vdd} 4580p {vdd} 4600p 0 5880p 0)
Xwrite_bl5 bl5 write_bl5 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_blb5 write_blb5 0
+ pwl(0p 0 270p 0 290p {vdd} 520p {vdd} 540p 0 1430p 0 1450p {vdd} 1680p {vdd} 1700p 0 2590p 0
+ 2610p {vdd} 2840p {vdd} 2860p 0 3170p 0 3190p {vdd} 3420p {vdd} 3440p 0 3750p 0 3770p {vdd}
+ 4000p {vdd} 4020p 0 5880p 0)
Xwrite_blb5 blb5 write_blb5 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_bl6 write_bl6 0
+ pwl(0p 0 270p 0 290p {vdd} 520p {vdd} 540p 0 1430p 0 1450p {vdd} 1680p {vdd} 1700p 0 2590p 0
+ 2610p {vdd} 2840p {vdd} 2860p 0 5880p 0)
Xwrite_bl6 bl6 write_bl6 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_blb6 write_blb6 0
+ pwl(0p 0 850p 0 870p {vdd} 1100p {vdd} 1120p 0 2010p 0 2030p {vdd} 2260p {vdd} 2280p 0 3170p 0
+ 3190p {vdd} 3420p {vdd} 3440p 0 3750p 0 3770p {vdd} 4000p {vdd} 4020p 0 4330p 0 4350p {vdd}
+ 4580p {vdd} 4600p 0 5880p 0)
Xwrite_blb6 blb6 write_blb6 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_bl7 write_bl7 0
+ pwl(0p 0 850p 0 870p {vdd} 1100p {vdd} 1120p 0 2010p 0 2030p {vdd} 2260p {vdd} 2280p 0 3170p 0
+ 3190p {vdd} 3420p {vdd} 3440p 0 5880p 0)
Xwrite_bl7 bl7 write_bl7 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_blb7 write_blb7 0
+ pwl(0p 0 270p 0 290p {vdd} 520p {vdd} 540p 0 1430p 0 1450p {vdd} 1680p {vdd} 1700p 0 2590p 0
+ 2610p {vdd} 2840p {vdd} 2860p 0 3750p 0 3770p {vdd} 4000p {vdd} 4020p 0 4330p 0 4350p {vdd}
+ 4580p {vdd} 4600p 0 5880p 0)
Xwrite_blb7 blb7 write_blb7 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* drains, on as the last precharge ends
idrain_bl0 bl0 0 pwl(0 0 4840p 0 4860p 10u)
idrain_bl1 bl1 0 pwl(0 0 4840p 0 4860p 10u)
idrain_bl2 bl2 0 pwl(0 0 4840p 0 4860p 10u)
idrain_bl3 bl3 0 pwl(0 0 4840p 0 4860p 10u)
idrain_bl4 bl4 0 pwl(0 0 4840p 0 4860p 10u)
idrain_bl5 bl5 0 pwl(0 0 4840p 0 4860p 10u)
idrain_bl6 bl6 0 pwl(0 0 4840p 0 4860p 10u)
idrain_bl7 bl7 0 pwl(0 0 4840p 0 4860p 10u)
idrain_blb0 blb0 0 pwl(0 0 4840p 0 4860p 10u)
idrain_blb1 blb1 0 pwl(0 0 4840p 0 4860p 10u)
idrain_blb2 blb2 0 pwl(0 0 4840p 0 4860p 10u)
idrain_blb3 blb3 0 pwl(0 0 4840p 0 4860p 10u)
idrain_blb4 blb4 0 pwl(0 0 4840p 0 4860p 10u)
idrain_blb5 blb5 0 pwl(0 0 4840p 0 4860p 10u)
idrain_blb6 blb6 0 pwl(0 0 4840p 0 4860p 10u)
idrain_blb7 blb7 0 pwl(0 0 4840p 0 4860p 10u)

* the hold on bl4, closed with the drains and open in the first run through rhold
shold bl4 held hold 0 holding
rhold held vhold 1e12
vhold vhold 0 {vdd}
vhold_control hold 0 pwl(0 0 4840p 0 4860p {vdd})
.model holding sw vt=0.6 vh=0 ron=1 roff=1e12

.options klu method=gear reltol=1e-4
.control
tran 1p 5860p 0 5p
meas tran bl0_high when v(bl0)=1.1 fall=1 from=4840p
meas tran bl0_low when v(bl0)=0.6 fall=1 from=4840p
let c_bl0_ff = 1e15 * 10e-6 * (bl0_low - bl0_high) / 0.5
print c_bl0_ff
meas tran bl1_high when v(bl1)=1.1 fall=1 from=4840p
meas tran bl1_low when v(bl1)=0.6 fall=1 from=4840p
let c_bl1_ff = 1e15 * 10e-6 * (bl1_low - bl1_high) / 0.5
print c_bl1_ff
meas tran bl2_high when v(bl2)=1.1 fall=1 from=4840p
meas tran bl2_low when v(bl2)=0.6 fall=1 from=4840p
let c_bl2_ff = 1e15 * 10e-6 * (bl2_low - bl2_high) / 0.5
print c_bl2_ff
meas tran bl3_high when v(bl3)=1.1 fall=1 from=4840p
meas tran bl3_low when v(bl3)=0.6 fall=1 from=4840p
let c_bl3_ff = 1e15 * 10e-6 * (bl3_low - bl3_high) / 0.5
print c_bl3_ff
meas tran bl4_high when v(bl4)=1.1 fall=1 from=4840p
meas tran bl4_low when v(bl4)=0.6 fall=1 from=4840p
let c_bl4_ff = 1e15 * 10e-6 * (bl4_low - bl4_high) / 0.5
print c_bl4_ff
meas tran bl5_high when v(bl5)=1.1 fall=1 from=4840p
meas tran bl5_low when v(bl5)=0.6 fall=1 from=4840p
let c_bl5_ff = 1e15 * 10e-6 * (bl5_low - bl5_high) / 0.5
print c_bl5_ff
meas tran bl6_high when v(bl6)=1.1 fall=1 from=4840p
meas tran bl6_low when v(bl6)=0.6 fall=1 from=4840p
let c_bl6_ff = 1e15 * 10e-6 * (bl6_low - bl6_high) / 0.5
print c_bl6_ff
meas tran bl7_high when v(bl7)=1.1 fall=1 from=4840p
meas tran bl7_low when v(bl7)=0.6 fall=1 from=4840p
let c_bl7_ff = 1e15 * 10e-6 * (bl7_low - bl7_high) / 0.5
print c_bl7_ff
meas tran blb0_high when v(blb0)=1.1 fall=1 from=4840p
meas tran blb0_low when v(blb0)=0.6 fall=1 from=4840p
let c_blb0_ff = 1e15 * 10e-6 * (blb0_low - blb0_high) / 0.5
print c_blb0_ff
meas tran blb1_high when v(blb1)=1.1 fall=1 from=4840p
meas tran blb1_low when v(blb1)=0.6 fall=1 from=4840p
let c_blb1_ff = 1e15 * 10e-6 * (blb1_low - blb1_high) / 0.5
print c_blb1_ff
meas tran blb2_high when v(blb2)=1.1 fall=1 from=4840p
meas tran blb2_low when v(blb2)=0.6 fall=1 from=4840p
let c_blb2_ff = 1e15 * 10e-6 * (blb2_low - blb2_high) / 0.5
print c_blb2_ff
meas tran blb3_high when v(blb3)=1.1 fall=1 from=4840p
meas tran blb3_low when v(blb3)=0.6 fall=1 from=4840p
let c_blb3_ff = 1e15 * 10e-6 * (blb3_low - blb3_high) / 0.5
print c_blb3_ff
meas tran blb4_high when v(blb4)=1.1 fall=1 from=4840p
meas tran blb4_low when v(blb4)=0.6 fall=1 from=4840p
let c_blb4_ff = 1e15 * 10e-6 * (blb4_low - blb4_high) / 0.5
print c_blb4_ff
meas tran blb5_high when v(blb5)=1.1 fall=1 from=4840p
meas tran blb5_low when v(blb5)=0.6 fall=1 from=4840p
let c_blb5_ff = 1e15 * 10e-6 * (blb5_low - blb5_high) / 0.5
print c_blb5_ff
meas tran blb6_high when v(blb6)=1.1 fall=1 from=4840p
meas tran blb6_low when v(blb6)=0.6 fall=1 from=4840p
let c_blb6_ff = 1e15 * 10e-6 * (blb6_low - blb6_high) / 0.5
print c_blb6_ff
meas tran blb7_high when v(blb7)=1.1 fall=1 from=4840p
meas tran blb7_low when v(blb7)=0.6 fall=1 from=4840p
let c_blb7_ff = 1e15 * 10e-6 * (blb7_low - blb7_high) / 0.5
print c_blb7_ff
alter rhold = 1
tran 1p 5860p 0 5p
meas tran bl3_held_high when v(bl3)=1.1 fall=1 from=4840p
meas tran bl3_held_low when v(bl3)=0.6 fall=1 from=4840p
let c_bl3_held_ff = 1e15 * 10e-6 * (bl3_held_low - bl3_held_high) / 0.5
print c_bl3_held_ff
let coupling_bl3_bl4_ff = c_bl3_held_ff - tran1.c_bl3_ff
print coupling_bl3_bl4_ff
.endc

.end
