v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by xschem/array8x8.py; run it again rather than editing this file} -200 -260 0 0 0.3 0.3 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=WL0}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=WL1}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=WL2}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=WL3}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=WL4}
C {ipin.sym} -200 -50 0 0 {name=p6 lab=WL5}
C {ipin.sym} -200 -20 0 0 {name=p7 lab=WL6}
C {ipin.sym} -200 10 0 0 {name=p8 lab=WL7}
C {iopin.sym} -200 40 0 0 {name=p9 lab=BL0}
C {iopin.sym} -200 70 0 0 {name=p10 lab=BL1}
C {iopin.sym} -200 100 0 0 {name=p11 lab=BL2}
C {iopin.sym} -200 130 0 0 {name=p12 lab=BL3}
C {iopin.sym} -200 160 0 0 {name=p13 lab=BL4}
C {iopin.sym} -200 190 0 0 {name=p14 lab=BL5}
C {iopin.sym} -200 220 0 0 {name=p15 lab=BL6}
C {iopin.sym} -200 250 0 0 {name=p16 lab=BL7}
C {iopin.sym} -200 280 0 0 {name=p17 lab=BLB0}
C {iopin.sym} -200 310 0 0 {name=p18 lab=BLB1}
C {iopin.sym} -200 340 0 0 {name=p19 lab=BLB2}
C {iopin.sym} -200 370 0 0 {name=p20 lab=BLB3}
C {iopin.sym} -200 400 0 0 {name=p21 lab=BLB4}
C {iopin.sym} -200 430 0 0 {name=p22 lab=BLB5}
C {iopin.sym} -200 460 0 0 {name=p23 lab=BLB6}
C {iopin.sym} -200 490 0 0 {name=p24 lab=BLB7}
C {iopin.sym} -200 520 0 0 {name=p25 lab=VDD}
C {iopin.sym} -200 550 0 0 {name=p26 lab=VSS}
C {bitcell_tap.sym} 0 0 0 0 {name=xtap0_left}
C {lab_pin.sym} 0 -60 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 60 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {bitcell_tap.sym} 3600 0 0 0 {name=xtap0_right}
C {lab_pin.sym} 3600 -60 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3600 60 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {bitcell.sym} 400 0 0 0 {name=xbit0_word0}
C {lab_pin.sym} 320 -20 0 0 {name=l5 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 480 -20 0 1 {name=l6 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} 320 20 0 0 {name=l7 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 400 -80 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 80 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {bitcell.sym} 800 0 0 0 {name=xbit0_word1}
C {lab_pin.sym} 720 -20 0 0 {name=l10 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 880 -20 0 1 {name=l11 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} 720 20 0 0 {name=l12 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 800 -80 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 80 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1200 0 0 0 {name=xbit0_word2}
C {lab_pin.sym} 1120 -20 0 0 {name=l15 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 1280 -20 0 1 {name=l16 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} 1120 20 0 0 {name=l17 sig_type=std_logic lab=WL2}
C {lab_pin.sym} 1200 -80 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 80 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1600 0 0 0 {name=xbit0_word3}
C {lab_pin.sym} 1520 -20 0 0 {name=l20 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 1680 -20 0 1 {name=l21 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} 1520 20 0 0 {name=l22 sig_type=std_logic lab=WL3}
C {lab_pin.sym} 1600 -80 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 80 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2000 0 0 0 {name=xbit0_word4}
C {lab_pin.sym} 1920 -20 0 0 {name=l25 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 2080 -20 0 1 {name=l26 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} 1920 20 0 0 {name=l27 sig_type=std_logic lab=WL4}
C {lab_pin.sym} 2000 -80 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 80 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2400 0 0 0 {name=xbit0_word5}
C {lab_pin.sym} 2320 -20 0 0 {name=l30 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 2480 -20 0 1 {name=l31 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} 2320 20 0 0 {name=l32 sig_type=std_logic lab=WL5}
C {lab_pin.sym} 2400 -80 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 80 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2800 0 0 0 {name=xbit0_word6}
C {lab_pin.sym} 2720 -20 0 0 {name=l35 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 2880 -20 0 1 {name=l36 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} 2720 20 0 0 {name=l37 sig_type=std_logic lab=WL6}
C {lab_pin.sym} 2800 -80 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 80 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {bitcell.sym} 3200 0 0 0 {name=xbit0_word7}
C {lab_pin.sym} 3120 -20 0 0 {name=l40 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 3280 -20 0 1 {name=l41 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} 3120 20 0 0 {name=l42 sig_type=std_logic lab=WL7}
C {lab_pin.sym} 3200 -80 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3200 80 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {bitcell_tap.sym} 0 260 0 0 {name=xtap1_left}
C {lab_pin.sym} 0 200 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 320 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {bitcell_tap.sym} 3600 260 0 0 {name=xtap1_right}
C {lab_pin.sym} 3600 200 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3600 320 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {bitcell.sym} 400 260 0 0 {name=xbit1_word0}
C {lab_pin.sym} 320 240 0 0 {name=l49 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 480 240 0 1 {name=l50 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 320 280 0 0 {name=l51 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 400 180 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 340 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {bitcell.sym} 800 260 0 0 {name=xbit1_word1}
C {lab_pin.sym} 720 240 0 0 {name=l54 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 880 240 0 1 {name=l55 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 720 280 0 0 {name=l56 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 800 180 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 340 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1200 260 0 0 {name=xbit1_word2}
C {lab_pin.sym} 1120 240 0 0 {name=l59 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 1280 240 0 1 {name=l60 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 1120 280 0 0 {name=l61 sig_type=std_logic lab=WL2}
C {lab_pin.sym} 1200 180 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 340 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1600 260 0 0 {name=xbit1_word3}
C {lab_pin.sym} 1520 240 0 0 {name=l64 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 1680 240 0 1 {name=l65 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 1520 280 0 0 {name=l66 sig_type=std_logic lab=WL3}
C {lab_pin.sym} 1600 180 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 340 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2000 260 0 0 {name=xbit1_word4}
C {lab_pin.sym} 1920 240 0 0 {name=l69 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 2080 240 0 1 {name=l70 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 1920 280 0 0 {name=l71 sig_type=std_logic lab=WL4}
C {lab_pin.sym} 2000 180 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 340 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2400 260 0 0 {name=xbit1_word5}
C {lab_pin.sym} 2320 240 0 0 {name=l74 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 2480 240 0 1 {name=l75 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 2320 280 0 0 {name=l76 sig_type=std_logic lab=WL5}
C {lab_pin.sym} 2400 180 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 340 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2800 260 0 0 {name=xbit1_word6}
C {lab_pin.sym} 2720 240 0 0 {name=l79 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 2880 240 0 1 {name=l80 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 2720 280 0 0 {name=l81 sig_type=std_logic lab=WL6}
C {lab_pin.sym} 2800 180 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 340 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {bitcell.sym} 3200 260 0 0 {name=xbit1_word7}
C {lab_pin.sym} 3120 240 0 0 {name=l84 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 3280 240 0 1 {name=l85 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 3120 280 0 0 {name=l86 sig_type=std_logic lab=WL7}
C {lab_pin.sym} 3200 180 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3200 340 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {bitcell_tap.sym} 0 520 0 0 {name=xtap2_left}
C {lab_pin.sym} 0 460 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 580 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {bitcell_tap.sym} 3600 520 0 0 {name=xtap2_right}
C {lab_pin.sym} 3600 460 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3600 580 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {bitcell.sym} 400 520 0 0 {name=xbit2_word0}
C {lab_pin.sym} 320 500 0 0 {name=l93 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 480 500 0 1 {name=l94 sig_type=std_logic lab=BLB2}
C {lab_pin.sym} 320 540 0 0 {name=l95 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 400 440 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 600 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {bitcell.sym} 800 520 0 0 {name=xbit2_word1}
C {lab_pin.sym} 720 500 0 0 {name=l98 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 880 500 0 1 {name=l99 sig_type=std_logic lab=BLB2}
C {lab_pin.sym} 720 540 0 0 {name=l100 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 800 440 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 600 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1200 520 0 0 {name=xbit2_word2}
C {lab_pin.sym} 1120 500 0 0 {name=l103 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 1280 500 0 1 {name=l104 sig_type=std_logic lab=BLB2}
C {lab_pin.sym} 1120 540 0 0 {name=l105 sig_type=std_logic lab=WL2}
C {lab_pin.sym} 1200 440 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 600 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1600 520 0 0 {name=xbit2_word3}
C {lab_pin.sym} 1520 500 0 0 {name=l108 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 1680 500 0 1 {name=l109 sig_type=std_logic lab=BLB2}
C {lab_pin.sym} 1520 540 0 0 {name=l110 sig_type=std_logic lab=WL3}
C {lab_pin.sym} 1600 440 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 600 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2000 520 0 0 {name=xbit2_word4}
C {lab_pin.sym} 1920 500 0 0 {name=l113 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 2080 500 0 1 {name=l114 sig_type=std_logic lab=BLB2}
C {lab_pin.sym} 1920 540 0 0 {name=l115 sig_type=std_logic lab=WL4}
C {lab_pin.sym} 2000 440 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 600 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2400 520 0 0 {name=xbit2_word5}
C {lab_pin.sym} 2320 500 0 0 {name=l118 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 2480 500 0 1 {name=l119 sig_type=std_logic lab=BLB2}
C {lab_pin.sym} 2320 540 0 0 {name=l120 sig_type=std_logic lab=WL5}
C {lab_pin.sym} 2400 440 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 600 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2800 520 0 0 {name=xbit2_word6}
C {lab_pin.sym} 2720 500 0 0 {name=l123 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 2880 500 0 1 {name=l124 sig_type=std_logic lab=BLB2}
C {lab_pin.sym} 2720 540 0 0 {name=l125 sig_type=std_logic lab=WL6}
C {lab_pin.sym} 2800 440 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 600 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {bitcell.sym} 3200 520 0 0 {name=xbit2_word7}
C {lab_pin.sym} 3120 500 0 0 {name=l128 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 3280 500 0 1 {name=l129 sig_type=std_logic lab=BLB2}
C {lab_pin.sym} 3120 540 0 0 {name=l130 sig_type=std_logic lab=WL7}
C {lab_pin.sym} 3200 440 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3200 600 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {bitcell_tap.sym} 0 780 0 0 {name=xtap3_left}
C {lab_pin.sym} 0 720 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 840 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {bitcell_tap.sym} 3600 780 0 0 {name=xtap3_right}
C {lab_pin.sym} 3600 720 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3600 840 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {bitcell.sym} 400 780 0 0 {name=xbit3_word0}
C {lab_pin.sym} 320 760 0 0 {name=l137 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 480 760 0 1 {name=l138 sig_type=std_logic lab=BLB3}
C {lab_pin.sym} 320 800 0 0 {name=l139 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 400 700 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 860 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {bitcell.sym} 800 780 0 0 {name=xbit3_word1}
C {lab_pin.sym} 720 760 0 0 {name=l142 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 880 760 0 1 {name=l143 sig_type=std_logic lab=BLB3}
C {lab_pin.sym} 720 800 0 0 {name=l144 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 800 700 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 860 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1200 780 0 0 {name=xbit3_word2}
C {lab_pin.sym} 1120 760 0 0 {name=l147 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 1280 760 0 1 {name=l148 sig_type=std_logic lab=BLB3}
C {lab_pin.sym} 1120 800 0 0 {name=l149 sig_type=std_logic lab=WL2}
C {lab_pin.sym} 1200 700 0 0 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 860 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1600 780 0 0 {name=xbit3_word3}
C {lab_pin.sym} 1520 760 0 0 {name=l152 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 1680 760 0 1 {name=l153 sig_type=std_logic lab=BLB3}
C {lab_pin.sym} 1520 800 0 0 {name=l154 sig_type=std_logic lab=WL3}
C {lab_pin.sym} 1600 700 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 860 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2000 780 0 0 {name=xbit3_word4}
C {lab_pin.sym} 1920 760 0 0 {name=l157 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 2080 760 0 1 {name=l158 sig_type=std_logic lab=BLB3}
C {lab_pin.sym} 1920 800 0 0 {name=l159 sig_type=std_logic lab=WL4}
C {lab_pin.sym} 2000 700 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 860 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2400 780 0 0 {name=xbit3_word5}
C {lab_pin.sym} 2320 760 0 0 {name=l162 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 2480 760 0 1 {name=l163 sig_type=std_logic lab=BLB3}
C {lab_pin.sym} 2320 800 0 0 {name=l164 sig_type=std_logic lab=WL5}
C {lab_pin.sym} 2400 700 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 860 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2800 780 0 0 {name=xbit3_word6}
C {lab_pin.sym} 2720 760 0 0 {name=l167 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 2880 760 0 1 {name=l168 sig_type=std_logic lab=BLB3}
C {lab_pin.sym} 2720 800 0 0 {name=l169 sig_type=std_logic lab=WL6}
C {lab_pin.sym} 2800 700 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 860 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {bitcell.sym} 3200 780 0 0 {name=xbit3_word7}
C {lab_pin.sym} 3120 760 0 0 {name=l172 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 3280 760 0 1 {name=l173 sig_type=std_logic lab=BLB3}
C {lab_pin.sym} 3120 800 0 0 {name=l174 sig_type=std_logic lab=WL7}
C {lab_pin.sym} 3200 700 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3200 860 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {bitcell_tap.sym} 0 1040 0 0 {name=xtap4_left}
C {lab_pin.sym} 0 980 0 0 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1100 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {bitcell_tap.sym} 3600 1040 0 0 {name=xtap4_right}
C {lab_pin.sym} 3600 980 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3600 1100 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {bitcell.sym} 400 1040 0 0 {name=xbit4_word0}
C {lab_pin.sym} 320 1020 0 0 {name=l181 sig_type=std_logic lab=BL4}
C {lab_pin.sym} 480 1020 0 1 {name=l182 sig_type=std_logic lab=BLB4}
C {lab_pin.sym} 320 1060 0 0 {name=l183 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 400 960 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1120 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {bitcell.sym} 800 1040 0 0 {name=xbit4_word1}
C {lab_pin.sym} 720 1020 0 0 {name=l186 sig_type=std_logic lab=BL4}
C {lab_pin.sym} 880 1020 0 1 {name=l187 sig_type=std_logic lab=BLB4}
C {lab_pin.sym} 720 1060 0 0 {name=l188 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 800 960 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1120 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1200 1040 0 0 {name=xbit4_word2}
C {lab_pin.sym} 1120 1020 0 0 {name=l191 sig_type=std_logic lab=BL4}
C {lab_pin.sym} 1280 1020 0 1 {name=l192 sig_type=std_logic lab=BLB4}
C {lab_pin.sym} 1120 1060 0 0 {name=l193 sig_type=std_logic lab=WL2}
C {lab_pin.sym} 1200 960 0 0 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 1120 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1600 1040 0 0 {name=xbit4_word3}
C {lab_pin.sym} 1520 1020 0 0 {name=l196 sig_type=std_logic lab=BL4}
C {lab_pin.sym} 1680 1020 0 1 {name=l197 sig_type=std_logic lab=BLB4}
C {lab_pin.sym} 1520 1060 0 0 {name=l198 sig_type=std_logic lab=WL3}
C {lab_pin.sym} 1600 960 0 0 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 1120 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2000 1040 0 0 {name=xbit4_word4}
C {lab_pin.sym} 1920 1020 0 0 {name=l201 sig_type=std_logic lab=BL4}
C {lab_pin.sym} 2080 1020 0 1 {name=l202 sig_type=std_logic lab=BLB4}
C {lab_pin.sym} 1920 1060 0 0 {name=l203 sig_type=std_logic lab=WL4}
C {lab_pin.sym} 2000 960 0 0 {name=l204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 1120 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2400 1040 0 0 {name=xbit4_word5}
C {lab_pin.sym} 2320 1020 0 0 {name=l206 sig_type=std_logic lab=BL4}
C {lab_pin.sym} 2480 1020 0 1 {name=l207 sig_type=std_logic lab=BLB4}
C {lab_pin.sym} 2320 1060 0 0 {name=l208 sig_type=std_logic lab=WL5}
C {lab_pin.sym} 2400 960 0 0 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 1120 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2800 1040 0 0 {name=xbit4_word6}
C {lab_pin.sym} 2720 1020 0 0 {name=l211 sig_type=std_logic lab=BL4}
C {lab_pin.sym} 2880 1020 0 1 {name=l212 sig_type=std_logic lab=BLB4}
C {lab_pin.sym} 2720 1060 0 0 {name=l213 sig_type=std_logic lab=WL6}
C {lab_pin.sym} 2800 960 0 0 {name=l214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 1120 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {bitcell.sym} 3200 1040 0 0 {name=xbit4_word7}
C {lab_pin.sym} 3120 1020 0 0 {name=l216 sig_type=std_logic lab=BL4}
C {lab_pin.sym} 3280 1020 0 1 {name=l217 sig_type=std_logic lab=BLB4}
C {lab_pin.sym} 3120 1060 0 0 {name=l218 sig_type=std_logic lab=WL7}
C {lab_pin.sym} 3200 960 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3200 1120 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {bitcell_tap.sym} 0 1300 0 0 {name=xtap5_left}
C {lab_pin.sym} 0 1240 0 0 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1360 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {bitcell_tap.sym} 3600 1300 0 0 {name=xtap5_right}
C {lab_pin.sym} 3600 1240 0 0 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3600 1360 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {bitcell.sym} 400 1300 0 0 {name=xbit5_word0}
C {lab_pin.sym} 320 1280 0 0 {name=l225 sig_type=std_logic lab=BL5}
C {lab_pin.sym} 480 1280 0 1 {name=l226 sig_type=std_logic lab=BLB5}
C {lab_pin.sym} 320 1320 0 0 {name=l227 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 400 1220 0 0 {name=l228 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1380 0 0 {name=l229 sig_type=std_logic lab=VSS}
C {bitcell.sym} 800 1300 0 0 {name=xbit5_word1}
C {lab_pin.sym} 720 1280 0 0 {name=l230 sig_type=std_logic lab=BL5}
C {lab_pin.sym} 880 1280 0 1 {name=l231 sig_type=std_logic lab=BLB5}
C {lab_pin.sym} 720 1320 0 0 {name=l232 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 800 1220 0 0 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1380 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1200 1300 0 0 {name=xbit5_word2}
C {lab_pin.sym} 1120 1280 0 0 {name=l235 sig_type=std_logic lab=BL5}
C {lab_pin.sym} 1280 1280 0 1 {name=l236 sig_type=std_logic lab=BLB5}
C {lab_pin.sym} 1120 1320 0 0 {name=l237 sig_type=std_logic lab=WL2}
C {lab_pin.sym} 1200 1220 0 0 {name=l238 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 1380 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1600 1300 0 0 {name=xbit5_word3}
C {lab_pin.sym} 1520 1280 0 0 {name=l240 sig_type=std_logic lab=BL5}
C {lab_pin.sym} 1680 1280 0 1 {name=l241 sig_type=std_logic lab=BLB5}
C {lab_pin.sym} 1520 1320 0 0 {name=l242 sig_type=std_logic lab=WL3}
C {lab_pin.sym} 1600 1220 0 0 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 1380 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2000 1300 0 0 {name=xbit5_word4}
C {lab_pin.sym} 1920 1280 0 0 {name=l245 sig_type=std_logic lab=BL5}
C {lab_pin.sym} 2080 1280 0 1 {name=l246 sig_type=std_logic lab=BLB5}
C {lab_pin.sym} 1920 1320 0 0 {name=l247 sig_type=std_logic lab=WL4}
C {lab_pin.sym} 2000 1220 0 0 {name=l248 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 1380 0 0 {name=l249 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2400 1300 0 0 {name=xbit5_word5}
C {lab_pin.sym} 2320 1280 0 0 {name=l250 sig_type=std_logic lab=BL5}
C {lab_pin.sym} 2480 1280 0 1 {name=l251 sig_type=std_logic lab=BLB5}
C {lab_pin.sym} 2320 1320 0 0 {name=l252 sig_type=std_logic lab=WL5}
C {lab_pin.sym} 2400 1220 0 0 {name=l253 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 1380 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2800 1300 0 0 {name=xbit5_word6}
C {lab_pin.sym} 2720 1280 0 0 {name=l255 sig_type=std_logic lab=BL5}
C {lab_pin.sym} 2880 1280 0 1 {name=l256 sig_type=std_logic lab=BLB5}
C {lab_pin.sym} 2720 1320 0 0 {name=l257 sig_type=std_logic lab=WL6}
C {lab_pin.sym} 2800 1220 0 0 {name=l258 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 1380 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {bitcell.sym} 3200 1300 0 0 {name=xbit5_word7}
C {lab_pin.sym} 3120 1280 0 0 {name=l260 sig_type=std_logic lab=BL5}
C {lab_pin.sym} 3280 1280 0 1 {name=l261 sig_type=std_logic lab=BLB5}
C {lab_pin.sym} 3120 1320 0 0 {name=l262 sig_type=std_logic lab=WL7}
C {lab_pin.sym} 3200 1220 0 0 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3200 1380 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {bitcell_tap.sym} 0 1560 0 0 {name=xtap6_left}
C {lab_pin.sym} 0 1500 0 0 {name=l265 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1620 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {bitcell_tap.sym} 3600 1560 0 0 {name=xtap6_right}
C {lab_pin.sym} 3600 1500 0 0 {name=l267 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3600 1620 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {bitcell.sym} 400 1560 0 0 {name=xbit6_word0}
C {lab_pin.sym} 320 1540 0 0 {name=l269 sig_type=std_logic lab=BL6}
C {lab_pin.sym} 480 1540 0 1 {name=l270 sig_type=std_logic lab=BLB6}
C {lab_pin.sym} 320 1580 0 0 {name=l271 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 400 1480 0 0 {name=l272 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1640 0 0 {name=l273 sig_type=std_logic lab=VSS}
C {bitcell.sym} 800 1560 0 0 {name=xbit6_word1}
C {lab_pin.sym} 720 1540 0 0 {name=l274 sig_type=std_logic lab=BL6}
C {lab_pin.sym} 880 1540 0 1 {name=l275 sig_type=std_logic lab=BLB6}
C {lab_pin.sym} 720 1580 0 0 {name=l276 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 800 1480 0 0 {name=l277 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1640 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1200 1560 0 0 {name=xbit6_word2}
C {lab_pin.sym} 1120 1540 0 0 {name=l279 sig_type=std_logic lab=BL6}
C {lab_pin.sym} 1280 1540 0 1 {name=l280 sig_type=std_logic lab=BLB6}
C {lab_pin.sym} 1120 1580 0 0 {name=l281 sig_type=std_logic lab=WL2}
C {lab_pin.sym} 1200 1480 0 0 {name=l282 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 1640 0 0 {name=l283 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1600 1560 0 0 {name=xbit6_word3}
C {lab_pin.sym} 1520 1540 0 0 {name=l284 sig_type=std_logic lab=BL6}
C {lab_pin.sym} 1680 1540 0 1 {name=l285 sig_type=std_logic lab=BLB6}
C {lab_pin.sym} 1520 1580 0 0 {name=l286 sig_type=std_logic lab=WL3}
C {lab_pin.sym} 1600 1480 0 0 {name=l287 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 1640 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2000 1560 0 0 {name=xbit6_word4}
C {lab_pin.sym} 1920 1540 0 0 {name=l289 sig_type=std_logic lab=BL6}
C {lab_pin.sym} 2080 1540 0 1 {name=l290 sig_type=std_logic lab=BLB6}
C {lab_pin.sym} 1920 1580 0 0 {name=l291 sig_type=std_logic lab=WL4}
C {lab_pin.sym} 2000 1480 0 0 {name=l292 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 1640 0 0 {name=l293 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2400 1560 0 0 {name=xbit6_word5}
C {lab_pin.sym} 2320 1540 0 0 {name=l294 sig_type=std_logic lab=BL6}
C {lab_pin.sym} 2480 1540 0 1 {name=l295 sig_type=std_logic lab=BLB6}
C {lab_pin.sym} 2320 1580 0 0 {name=l296 sig_type=std_logic lab=WL5}
C {lab_pin.sym} 2400 1480 0 0 {name=l297 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 1640 0 0 {name=l298 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2800 1560 0 0 {name=xbit6_word6}
C {lab_pin.sym} 2720 1540 0 0 {name=l299 sig_type=std_logic lab=BL6}
C {lab_pin.sym} 2880 1540 0 1 {name=l300 sig_type=std_logic lab=BLB6}
C {lab_pin.sym} 2720 1580 0 0 {name=l301 sig_type=std_logic lab=WL6}
C {lab_pin.sym} 2800 1480 0 0 {name=l302 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 1640 0 0 {name=l303 sig_type=std_logic lab=VSS}
C {bitcell.sym} 3200 1560 0 0 {name=xbit6_word7}
C {lab_pin.sym} 3120 1540 0 0 {name=l304 sig_type=std_logic lab=BL6}
C {lab_pin.sym} 3280 1540 0 1 {name=l305 sig_type=std_logic lab=BLB6}
C {lab_pin.sym} 3120 1580 0 0 {name=l306 sig_type=std_logic lab=WL7}
C {lab_pin.sym} 3200 1480 0 0 {name=l307 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3200 1640 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {bitcell_tap.sym} 0 1820 0 0 {name=xtap7_left}
C {lab_pin.sym} 0 1760 0 0 {name=l309 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1880 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {bitcell_tap.sym} 3600 1820 0 0 {name=xtap7_right}
C {lab_pin.sym} 3600 1760 0 0 {name=l311 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3600 1880 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {bitcell.sym} 400 1820 0 0 {name=xbit7_word0}
C {lab_pin.sym} 320 1800 0 0 {name=l313 sig_type=std_logic lab=BL7}
C {lab_pin.sym} 480 1800 0 1 {name=l314 sig_type=std_logic lab=BLB7}
C {lab_pin.sym} 320 1840 0 0 {name=l315 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 400 1740 0 0 {name=l316 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1900 0 0 {name=l317 sig_type=std_logic lab=VSS}
C {bitcell.sym} 800 1820 0 0 {name=xbit7_word1}
C {lab_pin.sym} 720 1800 0 0 {name=l318 sig_type=std_logic lab=BL7}
C {lab_pin.sym} 880 1800 0 1 {name=l319 sig_type=std_logic lab=BLB7}
C {lab_pin.sym} 720 1840 0 0 {name=l320 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 800 1740 0 0 {name=l321 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1900 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1200 1820 0 0 {name=xbit7_word2}
C {lab_pin.sym} 1120 1800 0 0 {name=l323 sig_type=std_logic lab=BL7}
C {lab_pin.sym} 1280 1800 0 1 {name=l324 sig_type=std_logic lab=BLB7}
C {lab_pin.sym} 1120 1840 0 0 {name=l325 sig_type=std_logic lab=WL2}
C {lab_pin.sym} 1200 1740 0 0 {name=l326 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 1900 0 0 {name=l327 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1600 1820 0 0 {name=xbit7_word3}
C {lab_pin.sym} 1520 1800 0 0 {name=l328 sig_type=std_logic lab=BL7}
C {lab_pin.sym} 1680 1800 0 1 {name=l329 sig_type=std_logic lab=BLB7}
C {lab_pin.sym} 1520 1840 0 0 {name=l330 sig_type=std_logic lab=WL3}
C {lab_pin.sym} 1600 1740 0 0 {name=l331 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 1900 0 0 {name=l332 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2000 1820 0 0 {name=xbit7_word4}
C {lab_pin.sym} 1920 1800 0 0 {name=l333 sig_type=std_logic lab=BL7}
C {lab_pin.sym} 2080 1800 0 1 {name=l334 sig_type=std_logic lab=BLB7}
C {lab_pin.sym} 1920 1840 0 0 {name=l335 sig_type=std_logic lab=WL4}
C {lab_pin.sym} 2000 1740 0 0 {name=l336 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 1900 0 0 {name=l337 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2400 1820 0 0 {name=xbit7_word5}
C {lab_pin.sym} 2320 1800 0 0 {name=l338 sig_type=std_logic lab=BL7}
C {lab_pin.sym} 2480 1800 0 1 {name=l339 sig_type=std_logic lab=BLB7}
C {lab_pin.sym} 2320 1840 0 0 {name=l340 sig_type=std_logic lab=WL5}
C {lab_pin.sym} 2400 1740 0 0 {name=l341 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 1900 0 0 {name=l342 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2800 1820 0 0 {name=xbit7_word6}
C {lab_pin.sym} 2720 1800 0 0 {name=l343 sig_type=std_logic lab=BL7}
C {lab_pin.sym} 2880 1800 0 1 {name=l344 sig_type=std_logic lab=BLB7}
C {lab_pin.sym} 2720 1840 0 0 {name=l345 sig_type=std_logic lab=WL6}
C {lab_pin.sym} 2800 1740 0 0 {name=l346 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 1900 0 0 {name=l347 sig_type=std_logic lab=VSS}
C {bitcell.sym} 3200 1820 0 0 {name=xbit7_word7}
C {lab_pin.sym} 3120 1800 0 0 {name=l348 sig_type=std_logic lab=BL7}
C {lab_pin.sym} 3280 1800 0 1 {name=l349 sig_type=std_logic lab=BLB7}
C {lab_pin.sym} 3120 1840 0 0 {name=l350 sig_type=std_logic lab=WL7}
C {lab_pin.sym} 3200 1740 0 0 {name=l351 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3200 1900 0 0 {name=l352 sig_type=std_logic lab=VSS}
