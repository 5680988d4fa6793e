array8x8 write and read pattern, 16 write cycles and 4 read-only cycles
* written by kelbit/pattern.py (python -m kelbit.pattern deck) from the schedule that its post reads
* cycle c below 16 writes row c mod 8 and reads it back, and from cycle 4 on every cycle also reads row (c - 4) mod 8,
* so cycles 16 to 19 only read and every row is read twice after each of its writes
.param vdd=1.2

vdd vdd 0 {vdd}
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 vdd 0 array8x8

* precharge and equalise, the pmos gates driven low through an inverter
vprecharge precharge 0
+ pwl(0p {vdd} 200p {vdd} 220p 0 580p 0 600p {vdd} 780p {vdd} 800p 0 1110p 0 1130p {vdd} 1310p {vdd}
+ 1330p 0 1690p 0 1710p {vdd} 1890p {vdd} 1910p 0 2220p 0 2240p {vdd} 2420p {vdd} 2440p 0 2800p 0
+ 2820p {vdd} 3000p {vdd} 3020p 0 3330p 0 3350p {vdd} 3530p {vdd} 3550p 0 3910p 0 3930p {vdd}
+ 4110p {vdd} 4130p 0 4440p 0 4460p {vdd} 4640p {vdd} 4660p 0 5020p 0 5040p {vdd} 5220p {vdd}
+ 5240p 0 5550p 0 5570p {vdd} 5750p {vdd} 5770p 0 6080p 0 6100p {vdd} 6280p {vdd} 6300p 0 6660p 0
+ 6680p {vdd} 6860p {vdd} 6880p 0 7190p 0 7210p {vdd} 7390p {vdd} 7410p 0 7720p 0 7740p {vdd}
+ 7920p {vdd} 7940p 0 8300p 0 8320p {vdd} 8500p {vdd} 8520p 0 8830p 0 8850p {vdd} 9030p {vdd}
+ 9050p 0 9360p 0 9380p {vdd} 9560p {vdd} 9580p 0 9940p 0 9960p {vdd} 10140p {vdd} 10160p 0 10470p 0
+ 10490p {vdd} 10670p {vdd} 10690p 0 11000p 0 11020p {vdd} 11200p {vdd} 11220p 0 11580p 0
+ 11600p {vdd} 11780p {vdd} 11800p 0 12110p 0 12130p {vdd} 12310p {vdd} 12330p 0 12640p 0
+ 12660p {vdd} 12840p {vdd} 12860p 0 13220p 0 13240p {vdd} 13420p {vdd} 13440p 0 13750p 0
+ 13770p {vdd} 13950p {vdd} 13970p 0 14280p 0 14300p {vdd} 14480p {vdd} 14500p 0 14860p 0
+ 14880p {vdd} 15060p {vdd} 15080p 0 15390p 0 15410p {vdd} 15590p {vdd} 15610p 0 15920p 0
+ 15940p {vdd} 16120p {vdd} 16140p 0 16500p 0 16520p {vdd} 16700p {vdd} 16720p 0 17030p 0
+ 17050p {vdd} 17230p {vdd} 17250p 0 17560p 0 17580p {vdd} 17760p {vdd} 17780p 0 18140p 0
+ 18160p {vdd} 18340p {vdd} 18360p 0 18670p 0 18690p {vdd} 18870p {vdd} 18890p 0 19200p 0
+ 19220p {vdd} 19400p {vdd} 19420p 0 19780p 0 19800p {vdd} 19980p {vdd} 20000p 0 20310p 0
+ 20330p {vdd} 20510p {vdd} 20530p 0 20840p 0 20860p {vdd} 21040p {vdd} 21060p 0 21420p 0
+ 21440p {vdd} 21620p {vdd} 21640p 0 21950p 0 21970p {vdd} 22150p {vdd} 22170p 0 22480p 0
+ 22500p {vdd} 22680p {vdd} 22700p 0 23060p 0 23080p {vdd} 23260p {vdd} 23280p 0 23590p 0
+ 23610p {vdd} 23790p {vdd} 23810p 0 24120p 0 24140p {vdd} 24320p {vdd} 24340p 0 24650p 0
+ 24670p {vdd} 24850p {vdd} 24870p 0 25180p 0 25200p {vdd} 25380p {vdd} 25400p 0 25710p 0
+ 25730p {vdd} 25910p {vdd} 25930p 0 26260p 0)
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
+ pwl(0p {vdd} 270p {vdd} 290p 0 520p 0 540p {vdd} 850p {vdd} 870p 0 1050p 0 1070p {vdd} 5820p {vdd}
+ 5840p 0 6020p 0 6040p {vdd} 11270p {vdd} 11290p 0 11520p 0 11540p {vdd} 11850p {vdd} 11870p 0
+ 12050p 0 12070p {vdd} 18940p {vdd} 18960p 0 19140p 0 19160p {vdd} 26260p {vdd})
Xword_p0 wl0 word0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xword_n0 wl0 word0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vword1 word1 0
+ pwl(0p {vdd} 1380p {vdd} 1400p 0 1630p 0 1650p {vdd} 1960p {vdd} 1980p 0 2160p 0 2180p {vdd}
+ 7460p {vdd} 7480p 0 7660p 0 7680p {vdd} 12910p {vdd} 12930p 0 13160p 0 13180p {vdd} 13490p {vdd}
+ 13510p 0 13690p 0 13710p {vdd} 20580p {vdd} 20600p 0 20780p 0 20800p {vdd} 26260p {vdd})
Xword_p1 wl1 word1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xword_n1 wl1 word1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vword2 word2 0
+ pwl(0p {vdd} 2490p {vdd} 2510p 0 2740p 0 2760p {vdd} 3070p {vdd} 3090p 0 3270p 0 3290p {vdd}
+ 9100p {vdd} 9120p 0 9300p 0 9320p {vdd} 14550p {vdd} 14570p 0 14800p 0 14820p {vdd} 15130p {vdd}
+ 15150p 0 15330p 0 15350p {vdd} 22220p {vdd} 22240p 0 22420p 0 22440p {vdd} 26260p {vdd})
Xword_p2 wl2 word2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xword_n2 wl2 word2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vword3 word3 0
+ pwl(0p {vdd} 3600p {vdd} 3620p 0 3850p 0 3870p {vdd} 4180p {vdd} 4200p 0 4380p 0 4400p {vdd}
+ 10740p {vdd} 10760p 0 10940p 0 10960p {vdd} 16190p {vdd} 16210p 0 16440p 0 16460p {vdd}
+ 16770p {vdd} 16790p 0 16970p 0 16990p {vdd} 23860p {vdd} 23880p 0 24060p 0 24080p {vdd}
+ 26260p {vdd})
Xword_p3 wl3 word3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xword_n3 wl3 word3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vword4 word4 0
+ pwl(0p {vdd} 4710p {vdd} 4730p 0 4960p 0 4980p {vdd} 5290p {vdd} 5310p 0 5490p 0 5510p {vdd}
+ 12380p {vdd} 12400p 0 12580p 0 12600p {vdd} 17830p {vdd} 17850p 0 18080p 0 18100p {vdd}
+ 18410p {vdd} 18430p 0 18610p 0 18630p {vdd} 24390p {vdd} 24410p 0 24590p 0 24610p {vdd}
+ 26260p {vdd})
Xword_p4 wl4 word4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xword_n4 wl4 word4 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vword5 word5 0
+ pwl(0p {vdd} 6350p {vdd} 6370p 0 6600p 0 6620p {vdd} 6930p {vdd} 6950p 0 7130p 0 7150p {vdd}
+ 14020p {vdd} 14040p 0 14220p 0 14240p {vdd} 19470p {vdd} 19490p 0 19720p 0 19740p {vdd}
+ 20050p {vdd} 20070p 0 20250p 0 20270p {vdd} 24920p {vdd} 24940p 0 25120p 0 25140p {vdd}
+ 26260p {vdd})
Xword_p5 wl5 word5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xword_n5 wl5 word5 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vword6 word6 0
+ pwl(0p {vdd} 7990p {vdd} 8010p 0 8240p 0 8260p {vdd} 8570p {vdd} 8590p 0 8770p 0 8790p {vdd}
+ 15660p {vdd} 15680p 0 15860p 0 15880p {vdd} 21110p {vdd} 21130p 0 21360p 0 21380p {vdd}
+ 21690p {vdd} 21710p 0 21890p 0 21910p {vdd} 25450p {vdd} 25470p 0 25650p 0 25670p {vdd}
+ 26260p {vdd})
Xword_p6 wl6 word6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xword_n6 wl6 word6 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vword7 word7 0
+ pwl(0p {vdd} 9630p {vdd} 9650p 0 9880p 0 9900p {vdd} 10210p {vdd} 10230p 0 10410p 0 10430p {vdd}
+ 17300p {vdd} 17320p 0 17500p 0 17520p {vdd} 22750p {vdd} 22770p 0 23000p 0 23020p {vdd}
+ 23330p {vdd} 23350p 0 23530p 0 23550p {vdd} 25980p {vdd} 26000p 0 26180p 0 26200p {vdd}
+ 26260p {vdd})
Xword_p7 wl7 word7 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xword_n7 wl7 word7 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* write drivers
vwrite_bl0 write_bl0 0
+ pwl(0p 0 2490p 0 2510p {vdd} 2740p {vdd} 2760p 0 4710p 0 4730p {vdd} 4960p {vdd} 4980p 0 7990p 0
+ 8010p {vdd} 8240p {vdd} 8260p 0 11270p 0 11290p {vdd} 11520p {vdd} 11540p 0 12910p 0 12930p {vdd}
+ 13160p {vdd} 13180p 0 16190p 0 16210p {vdd} 16440p {vdd} 16460p 0 19470p 0 19490p {vdd}
+ 19720p {vdd} 19740p 0 22750p 0 22770p {vdd} 23000p {vdd} 23020p 0 26260p 0)
Xwrite_bl0 bl0 write_bl0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_blb0 write_blb0 0
+ pwl(0p 0 270p 0 290p {vdd} 520p {vdd} 540p 0 1380p 0 1400p {vdd} 1630p {vdd} 1650p 0 3600p 0
+ 3620p {vdd} 3850p {vdd} 3870p 0 6350p 0 6370p {vdd} 6600p {vdd} 6620p 0 9630p 0 9650p {vdd}
+ 9880p {vdd} 9900p 0 14550p 0 14570p {vdd} 14800p {vdd} 14820p 0 17830p 0 17850p {vdd} 18080p {vdd}
+ 18100p 0 21110p 0 21130p {vdd} 21360p {vdd} 21380p 0 26260p 0)
Xwrite_blb0 blb0 write_blb0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_bl1 write_bl1 0
+ pwl(0p 0 3600p 0 3620p {vdd} 3850p {vdd} 3870p 0 6350p 0 6370p {vdd} 6600p {vdd} 6620p 0 9630p 0
+ 9650p {vdd} 9880p {vdd} 9900p 0 11270p 0 11290p {vdd} 11520p {vdd} 11540p 0 12910p 0 12930p {vdd}
+ 13160p {vdd} 13180p 0 14550p 0 14570p {vdd} 14800p {vdd} 14820p 0 17830p 0 17850p {vdd}
+ 18080p {vdd} 18100p 0 21110p 0 21130p {vdd} 21360p {vdd} 21380p 0 26260p 0)
Xwrite_bl1 bl1 write_bl1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_blb1 write_blb1 0
+ pwl(0p 0 270p 0 290p {vdd} 520p {vdd} 540p 0 1380p 0 1400p {vdd} 1630p {vdd} 1650p 0 2490p 0
+ 2510p {vdd} 2740p {vdd} 2760p 0 4710p 0 4730p {vdd} 4960p {vdd} 4980p 0 7990p 0 8010p {vdd}
+ 8240p {vdd} 8260p 0 16190p 0 16210p {vdd} 16440p {vdd} 16460p 0 19470p 0 19490p {vdd} 19720p {vdd}
+ 19740p 0 22750p 0 22770p {vdd} 23000p {vdd} 23020p 0 26260p 0)
Xwrite_blb1 blb1 write_blb1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_bl2 write_bl2 0
+ pwl(0p 0 270p 0 290p {vdd} 520p {vdd} 540p 0 4710p 0 4730p {vdd} 4960p {vdd} 4980p 0 7990p 0
+ 8010p {vdd} 8240p {vdd} 8260p 0 12910p 0 12930p {vdd} 13160p {vdd} 13180p 0 14550p 0 14570p {vdd}
+ 14800p {vdd} 14820p 0 16190p 0 16210p {vdd} 16440p {vdd} 16460p 0 19470p 0 19490p {vdd}
+ 19720p {vdd} 19740p 0 22750p 0 22770p {vdd} 23000p {vdd} 23020p 0 26260p 0)
Xwrite_bl2 bl2 write_bl2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_blb2 write_blb2 0
+ pwl(0p 0 1380p 0 1400p {vdd} 1630p {vdd} 1650p 0 2490p 0 2510p {vdd} 2740p {vdd} 2760p 0 3600p 0
+ 3620p {vdd} 3850p {vdd} 3870p 0 6350p 0 6370p {vdd} 6600p {vdd} 6620p 0 9630p 0 9650p {vdd}
+ 9880p {vdd} 9900p 0 11270p 0 11290p {vdd} 11520p {vdd} 11540p 0 17830p 0 17850p {vdd} 18080p {vdd}
+ 18100p 0 21110p 0 21130p {vdd} 21360p {vdd} 21380p 0 26260p 0)
Xwrite_blb2 blb2 write_blb2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_bl3 write_bl3 0
+ pwl(0p 0 1380p 0 1400p {vdd} 1630p {vdd} 1650p 0 6350p 0 6370p {vdd} 6600p {vdd} 6620p 0 9630p 0
+ 9650p {vdd} 9880p {vdd} 9900p 0 11270p 0 11290p {vdd} 11520p {vdd} 11540p 0 14550p 0 14570p {vdd}
+ 14800p {vdd} 14820p 0 16190p 0 16210p {vdd} 16440p {vdd} 16460p 0 17830p 0 17850p {vdd}
+ 18080p {vdd} 18100p 0 21110p 0 21130p {vdd} 21360p {vdd} 21380p 0 26260p 0)
Xwrite_bl3 bl3 write_bl3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_blb3 write_blb3 0
+ pwl(0p 0 270p 0 290p {vdd} 520p {vdd} 540p 0 2490p 0 2510p {vdd} 2740p {vdd} 2760p 0 3600p 0
+ 3620p {vdd} 3850p {vdd} 3870p 0 4710p 0 4730p {vdd} 4960p {vdd} 4980p 0 7990p 0 8010p {vdd}
+ 8240p {vdd} 8260p 0 12910p 0 12930p {vdd} 13160p {vdd} 13180p 0 19470p 0 19490p {vdd} 19720p {vdd}
+ 19740p 0 22750p 0 22770p {vdd} 23000p {vdd} 23020p 0 26260p 0)
Xwrite_blb3 blb3 write_blb3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_bl4 write_bl4 0
+ pwl(0p 0 270p 0 290p {vdd} 520p {vdd} 540p 0 2490p 0 2510p {vdd} 2740p {vdd} 2760p 0 7990p 0
+ 8010p {vdd} 8240p {vdd} 8260p 0 12910p 0 12930p {vdd} 13160p {vdd} 13180p 0 16190p 0 16210p {vdd}
+ 16440p {vdd} 16460p 0 17830p 0 17850p {vdd} 18080p {vdd} 18100p 0 19470p 0 19490p {vdd}
+ 19720p {vdd} 19740p 0 22750p 0 22770p {vdd} 23000p {vdd} 23020p 0 26260p 0)
Xwrite_bl4 bl4 write_bl4 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_blb4 write_blb4 0
+ pwl(0p 0 1380p 0 1400p {vdd} 1630p {vdd} 1650p 0 3600p 0 3620p {vdd} 3850p {vdd} 3870p 0 4710p 0
+ 4730p {vdd} 4960p {vdd} 4980p 0 6350p 0 6370p {vdd} 6600p {vdd} 6620p 0 9630p 0 9650p {vdd}
+ 9880p {vdd} 9900p 0 11270p 0 11290p {vdd} 11520p {vdd} 11540p 0 14550p 0 14570p {vdd} 14800p {vdd}
+ 14820p 0 21110p 0 21130p {vdd} 21360p {vdd} 21380p 0 26260p 0)
Xwrite_blb4 blb4 write_blb4 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_bl5 write_bl5 0
+ pwl(0p 0 1380p 0 1400p {vdd} 1630p {vdd} 1650p 0 3600p 0 3620p {vdd} 3850p {vdd} 3870p 0 9630p 0
+ 9650p {vdd} 9880p {vdd} 9900p 0 11270p 0 11290p {vdd} 11520p {vdd} 11540p 0 14550p 0 14570p {vdd}
+ 14800p {vdd} 14820p 0 17830p 0 17850p {vdd} 18080p {vdd} 18100p 0 19470p 0 19490p {vdd}
+ 19720p {vdd} 19740p 0 21110p 0 21130p {vdd} 21360p {vdd} 21380p 0 26260p 0)
Xwrite_bl5 bl5 write_bl5 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_blb5 write_blb5 0
+ pwl(0p 0 270p 0 290p {vdd} 520p {vdd} 540p 0 2490p 0 2510p {vdd} 2740p {vdd} 2760p 0 4710p 0
+ 4730p {vdd} 4960p {vdd} 4980p 0 6350p 0 6370p {vdd} 6600p {vdd} 6620p 0 7990p 0 8010p {vdd}
+ 8240p {vdd} 8260p 0 12910p 0 12930p {vdd} 13160p {vdd} 13180p 0 16190p 0 16210p {vdd} 16440p {vdd}
+ 16460p 0 22750p 0 22770p {vdd} 23000p {vdd} 23020p 0 26260p 0)
Xwrite_blb5 blb5 write_blb5 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_bl6 write_bl6 0
+ pwl(0p 0 270p 0 290p {vdd} 520p {vdd} 540p 0 2490p 0 2510p {vdd} 2740p {vdd} 2760p 0 4710p 0
+ 4730p {vdd} 4960p {vdd} 4980p 0 12910p 0 12930p {vdd} 13160p {vdd} 13180p 0 16190p 0 16210p {vdd}
+ 16440p {vdd} 16460p 0 19470p 0 19490p {vdd} 19720p {vdd} 19740p 0 21110p 0 21130p {vdd}
+ 21360p {vdd} 21380p 0 22750p 0 22770p {vdd} 23000p {vdd} 23020p 0 26260p 0)
Xwrite_bl6 bl6 write_bl6 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_blb6 write_blb6 0
+ pwl(0p 0 1380p 0 1400p {vdd} 1630p {vdd} 1650p 0 3600p 0 3620p {vdd} 3850p {vdd} 3870p 0 6350p 0
+ 6370p {vdd} 6600p {vdd} 6620p 0 7990p 0 8010p {vdd} 8240p {vdd} 8260p 0 9630p 0 9650p {vdd}
+ 9880p {vdd} 9900p 0 11270p 0 11290p {vdd} 11520p {vdd} 11540p 0 14550p 0 14570p {vdd} 14800p {vdd}
+ 14820p 0 17830p 0 17850p {vdd} 18080p {vdd} 18100p 0 26260p 0)
Xwrite_blb6 blb6 write_blb6 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_bl7 write_bl7 0
+ pwl(0p 0 1380p 0 1400p {vdd} 1630p {vdd} 1650p 0 3600p 0 3620p {vdd} 3850p {vdd} 3870p 0 6350p 0
+ 6370p {vdd} 6600p {vdd} 6620p 0 11270p 0 11290p {vdd} 11520p {vdd} 11540p 0 14550p 0 14570p {vdd}
+ 14800p {vdd} 14820p 0 17830p 0 17850p {vdd} 18080p {vdd} 18100p 0 21110p 0 21130p {vdd}
+ 21360p {vdd} 21380p 0 22750p 0 22770p {vdd} 23000p {vdd} 23020p 0 26260p 0)
Xwrite_bl7 bl7 write_bl7 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vwrite_blb7 write_blb7 0
+ pwl(0p 0 270p 0 290p {vdd} 520p {vdd} 540p 0 2490p 0 2510p {vdd} 2740p {vdd} 2760p 0 4710p 0
+ 4730p {vdd} 4960p {vdd} 4980p 0 7990p 0 8010p {vdd} 8240p {vdd} 8260p 0 9630p 0 9650p {vdd}
+ 9880p {vdd} 9900p 0 12910p 0 12930p {vdd} 13160p {vdd} 13180p 0 16190p 0 16210p {vdd} 16440p {vdd}
+ 16460p 0 19470p 0 19490p {vdd} 19720p {vdd} 19740p 0 26260p 0)
Xwrite_blb7 blb7 write_blb7 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* klu for speed on the extracted netlist, gear and a tighter reltol where the defaults stalled on it
.options klu method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
set numdgt=9
tran 1p 26240p 0 50p
wrdata bitlines.txt v(vdd) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(blb0) v(blb1) v(blb2) v(blb3) v(blb4) v(blb5) v(blb6) v(blb7)
.endc

.end
