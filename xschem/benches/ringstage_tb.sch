v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
ringstage_tb.sch  nine-stage rings at floor and largest current
----------------------------------------------------------------------} -700 -500 0 0 0.3 0.3 {}
T {Each ring is a row of nine stages, stage 9 back to stage 1. The
current source's value is the floor current, and the control block
raises it to the largest current for the second run.} -700 -400 0 0 0.25 0.25 {}
C {vsource.sym} -600 0 0 0 {name=VSUP value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {gnd.sym} -600 30 0 0 {name=l2 lab=0}
C {isource.sym} -300 0 0 0 {name=ISMALL value=4u}
C {lab_pin.sym} -300 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 30 0 0 {name=l4 sig_type=std_logic lab=VS_SMALL}
C {lazuli/ringstage.sym} 200 0 0 0 {name=SMALL1 wn=0.15 wp=0.3 l=0.5 wc=0.15 lc=2 fingers=2 coupling=2}
C {lab_pin.sym} 140 -20 0 0 {name=l5 sig_type=std_logic lab=P9_SMALL}
C {lab_pin.sym} 140 20 0 0 {name=l6 sig_type=std_logic lab=N9_SMALL}
C {lab_pin.sym} 260 -20 0 1 {name=l7 sig_type=std_logic lab=P1_SMALL}
C {lab_pin.sym} 260 20 0 1 {name=l8 sig_type=std_logic lab=N1_SMALL}
C {lab_pin.sym} 180 -70 0 0 {name=l9 sig_type=std_logic lab=VS_SMALL}
C {lab_pin.sym} 220 -70 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {gnd.sym} 200 70 0 0 {name=l11 lab=0}
C {lazuli/ringstage.sym} 400 0 0 0 {name=SMALL2 wn=0.15 wp=0.3 l=0.5 wc=0.15 lc=2 fingers=2 coupling=2}
C {lab_pin.sym} 340 -20 0 0 {name=l12 sig_type=std_logic lab=P1_SMALL}
C {lab_pin.sym} 340 20 0 0 {name=l13 sig_type=std_logic lab=N1_SMALL}
C {lab_pin.sym} 460 -20 0 1 {name=l14 sig_type=std_logic lab=P2_SMALL}
C {lab_pin.sym} 460 20 0 1 {name=l15 sig_type=std_logic lab=N2_SMALL}
C {lab_pin.sym} 380 -70 0 0 {name=l16 sig_type=std_logic lab=VS_SMALL}
C {lab_pin.sym} 420 -70 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {gnd.sym} 400 70 0 0 {name=l18 lab=0}
C {lazuli/ringstage.sym} 600 0 0 0 {name=SMALL3 wn=0.15 wp=0.3 l=0.5 wc=0.15 lc=2 fingers=2 coupling=2}
C {lab_pin.sym} 540 -20 0 0 {name=l19 sig_type=std_logic lab=P2_SMALL}
C {lab_pin.sym} 540 20 0 0 {name=l20 sig_type=std_logic lab=N2_SMALL}
C {lab_pin.sym} 660 -20 0 1 {name=l21 sig_type=std_logic lab=P3_SMALL}
C {lab_pin.sym} 660 20 0 1 {name=l22 sig_type=std_logic lab=N3_SMALL}
C {lab_pin.sym} 580 -70 0 0 {name=l23 sig_type=std_logic lab=VS_SMALL}
C {lab_pin.sym} 620 -70 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {gnd.sym} 600 70 0 0 {name=l25 lab=0}
C {lazuli/ringstage.sym} 800 0 0 0 {name=SMALL4 wn=0.15 wp=0.3 l=0.5 wc=0.15 lc=2 fingers=2 coupling=2}
C {lab_pin.sym} 740 -20 0 0 {name=l26 sig_type=std_logic lab=P3_SMALL}
C {lab_pin.sym} 740 20 0 0 {name=l27 sig_type=std_logic lab=N3_SMALL}
C {lab_pin.sym} 860 -20 0 1 {name=l28 sig_type=std_logic lab=P4_SMALL}
C {lab_pin.sym} 860 20 0 1 {name=l29 sig_type=std_logic lab=N4_SMALL}
C {lab_pin.sym} 780 -70 0 0 {name=l30 sig_type=std_logic lab=VS_SMALL}
C {lab_pin.sym} 820 -70 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {gnd.sym} 800 70 0 0 {name=l32 lab=0}
C {lazuli/ringstage.sym} 1000 0 0 0 {name=SMALL5 wn=0.15 wp=0.3 l=0.5 wc=0.15 lc=2 fingers=2 coupling=2}
C {lab_pin.sym} 940 -20 0 0 {name=l33 sig_type=std_logic lab=P4_SMALL}
C {lab_pin.sym} 940 20 0 0 {name=l34 sig_type=std_logic lab=N4_SMALL}
C {lab_pin.sym} 1060 -20 0 1 {name=l35 sig_type=std_logic lab=P5_SMALL}
C {lab_pin.sym} 1060 20 0 1 {name=l36 sig_type=std_logic lab=N5_SMALL}
C {lab_pin.sym} 980 -70 0 0 {name=l37 sig_type=std_logic lab=VS_SMALL}
C {lab_pin.sym} 1020 -70 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {gnd.sym} 1000 70 0 0 {name=l39 lab=0}
C {lazuli/ringstage.sym} 1200 0 0 0 {name=SMALL6 wn=0.15 wp=0.3 l=0.5 wc=0.15 lc=2 fingers=2 coupling=2}
C {lab_pin.sym} 1140 -20 0 0 {name=l40 sig_type=std_logic lab=P5_SMALL}
C {lab_pin.sym} 1140 20 0 0 {name=l41 sig_type=std_logic lab=N5_SMALL}
C {lab_pin.sym} 1260 -20 0 1 {name=l42 sig_type=std_logic lab=P6_SMALL}
C {lab_pin.sym} 1260 20 0 1 {name=l43 sig_type=std_logic lab=N6_SMALL}
C {lab_pin.sym} 1180 -70 0 0 {name=l44 sig_type=std_logic lab=VS_SMALL}
C {lab_pin.sym} 1220 -70 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {gnd.sym} 1200 70 0 0 {name=l46 lab=0}
C {lazuli/ringstage.sym} 1400 0 0 0 {name=SMALL7 wn=0.15 wp=0.3 l=0.5 wc=0.15 lc=2 fingers=2 coupling=2}
C {lab_pin.sym} 1340 -20 0 0 {name=l47 sig_type=std_logic lab=P6_SMALL}
C {lab_pin.sym} 1340 20 0 0 {name=l48 sig_type=std_logic lab=N6_SMALL}
C {lab_pin.sym} 1460 -20 0 1 {name=l49 sig_type=std_logic lab=P7_SMALL}
C {lab_pin.sym} 1460 20 0 1 {name=l50 sig_type=std_logic lab=N7_SMALL}
C {lab_pin.sym} 1380 -70 0 0 {name=l51 sig_type=std_logic lab=VS_SMALL}
C {lab_pin.sym} 1420 -70 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {gnd.sym} 1400 70 0 0 {name=l53 lab=0}
C {lazuli/ringstage.sym} 1600 0 0 0 {name=SMALL8 wn=0.15 wp=0.3 l=0.5 wc=0.15 lc=2 fingers=2 coupling=2}
C {lab_pin.sym} 1540 -20 0 0 {name=l54 sig_type=std_logic lab=P7_SMALL}
C {lab_pin.sym} 1540 20 0 0 {name=l55 sig_type=std_logic lab=N7_SMALL}
C {lab_pin.sym} 1660 -20 0 1 {name=l56 sig_type=std_logic lab=P8_SMALL}
C {lab_pin.sym} 1660 20 0 1 {name=l57 sig_type=std_logic lab=N8_SMALL}
C {lab_pin.sym} 1580 -70 0 0 {name=l58 sig_type=std_logic lab=VS_SMALL}
C {lab_pin.sym} 1620 -70 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {gnd.sym} 1600 70 0 0 {name=l60 lab=0}
C {lazuli/ringstage.sym} 1800 0 0 0 {name=SMALL9 wn=0.15 wp=0.3 l=0.5 wc=0.15 lc=2 fingers=2 coupling=2}
C {lab_pin.sym} 1740 -20 0 0 {name=l61 sig_type=std_logic lab=P8_SMALL}
C {lab_pin.sym} 1740 20 0 0 {name=l62 sig_type=std_logic lab=N8_SMALL}
C {lab_pin.sym} 1860 -20 0 1 {name=l63 sig_type=std_logic lab=P9_SMALL}
C {lab_pin.sym} 1860 20 0 1 {name=l64 sig_type=std_logic lab=N9_SMALL}
C {lab_pin.sym} 1780 -70 0 0 {name=l65 sig_type=std_logic lab=VS_SMALL}
C {lab_pin.sym} 1820 -70 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {gnd.sym} 1800 70 0 0 {name=l67 lab=0}
C {isource.sym} -300 300 0 0 {name=IMEDIUM value=4u}
C {lab_pin.sym} -300 270 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 330 0 0 {name=l69 sig_type=std_logic lab=VS_MEDIUM}
C {lazuli/ringstage.sym} 200 300 0 0 {name=MEDIUM1 wn=0.3 wp=0.6 l=0.3 wc=0.15 lc=3 fingers=2 coupling=2}
C {lab_pin.sym} 140 280 0 0 {name=l70 sig_type=std_logic lab=P9_MEDIUM}
C {lab_pin.sym} 140 320 0 0 {name=l71 sig_type=std_logic lab=N9_MEDIUM}
C {lab_pin.sym} 260 280 0 1 {name=l72 sig_type=std_logic lab=P1_MEDIUM}
C {lab_pin.sym} 260 320 0 1 {name=l73 sig_type=std_logic lab=N1_MEDIUM}
C {lab_pin.sym} 180 230 0 0 {name=l74 sig_type=std_logic lab=VS_MEDIUM}
C {lab_pin.sym} 220 230 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {gnd.sym} 200 370 0 0 {name=l76 lab=0}
C {lazuli/ringstage.sym} 400 300 0 0 {name=MEDIUM2 wn=0.3 wp=0.6 l=0.3 wc=0.15 lc=3 fingers=2 coupling=2}
C {lab_pin.sym} 340 280 0 0 {name=l77 sig_type=std_logic lab=P1_MEDIUM}
C {lab_pin.sym} 340 320 0 0 {name=l78 sig_type=std_logic lab=N1_MEDIUM}
C {lab_pin.sym} 460 280 0 1 {name=l79 sig_type=std_logic lab=P2_MEDIUM}
C {lab_pin.sym} 460 320 0 1 {name=l80 sig_type=std_logic lab=N2_MEDIUM}
C {lab_pin.sym} 380 230 0 0 {name=l81 sig_type=std_logic lab=VS_MEDIUM}
C {lab_pin.sym} 420 230 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {gnd.sym} 400 370 0 0 {name=l83 lab=0}
C {lazuli/ringstage.sym} 600 300 0 0 {name=MEDIUM3 wn=0.3 wp=0.6 l=0.3 wc=0.15 lc=3 fingers=2 coupling=2}
C {lab_pin.sym} 540 280 0 0 {name=l84 sig_type=std_logic lab=P2_MEDIUM}
C {lab_pin.sym} 540 320 0 0 {name=l85 sig_type=std_logic lab=N2_MEDIUM}
C {lab_pin.sym} 660 280 0 1 {name=l86 sig_type=std_logic lab=P3_MEDIUM}
C {lab_pin.sym} 660 320 0 1 {name=l87 sig_type=std_logic lab=N3_MEDIUM}
C {lab_pin.sym} 580 230 0 0 {name=l88 sig_type=std_logic lab=VS_MEDIUM}
C {lab_pin.sym} 620 230 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {gnd.sym} 600 370 0 0 {name=l90 lab=0}
C {lazuli/ringstage.sym} 800 300 0 0 {name=MEDIUM4 wn=0.3 wp=0.6 l=0.3 wc=0.15 lc=3 fingers=2 coupling=2}
C {lab_pin.sym} 740 280 0 0 {name=l91 sig_type=std_logic lab=P3_MEDIUM}
C {lab_pin.sym} 740 320 0 0 {name=l92 sig_type=std_logic lab=N3_MEDIUM}
C {lab_pin.sym} 860 280 0 1 {name=l93 sig_type=std_logic lab=P4_MEDIUM}
C {lab_pin.sym} 860 320 0 1 {name=l94 sig_type=std_logic lab=N4_MEDIUM}
C {lab_pin.sym} 780 230 0 0 {name=l95 sig_type=std_logic lab=VS_MEDIUM}
C {lab_pin.sym} 820 230 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {gnd.sym} 800 370 0 0 {name=l97 lab=0}
C {lazuli/ringstage.sym} 1000 300 0 0 {name=MEDIUM5 wn=0.3 wp=0.6 l=0.3 wc=0.15 lc=3 fingers=2 coupling=2}
C {lab_pin.sym} 940 280 0 0 {name=l98 sig_type=std_logic lab=P4_MEDIUM}
C {lab_pin.sym} 940 320 0 0 {name=l99 sig_type=std_logic lab=N4_MEDIUM}
C {lab_pin.sym} 1060 280 0 1 {name=l100 sig_type=std_logic lab=P5_MEDIUM}
C {lab_pin.sym} 1060 320 0 1 {name=l101 sig_type=std_logic lab=N5_MEDIUM}
C {lab_pin.sym} 980 230 0 0 {name=l102 sig_type=std_logic lab=VS_MEDIUM}
C {lab_pin.sym} 1020 230 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {gnd.sym} 1000 370 0 0 {name=l104 lab=0}
C {lazuli/ringstage.sym} 1200 300 0 0 {name=MEDIUM6 wn=0.3 wp=0.6 l=0.3 wc=0.15 lc=3 fingers=2 coupling=2}
C {lab_pin.sym} 1140 280 0 0 {name=l105 sig_type=std_logic lab=P5_MEDIUM}
C {lab_pin.sym} 1140 320 0 0 {name=l106 sig_type=std_logic lab=N5_MEDIUM}
C {lab_pin.sym} 1260 280 0 1 {name=l107 sig_type=std_logic lab=P6_MEDIUM}
C {lab_pin.sym} 1260 320 0 1 {name=l108 sig_type=std_logic lab=N6_MEDIUM}
C {lab_pin.sym} 1180 230 0 0 {name=l109 sig_type=std_logic lab=VS_MEDIUM}
C {lab_pin.sym} 1220 230 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {gnd.sym} 1200 370 0 0 {name=l111 lab=0}
C {lazuli/ringstage.sym} 1400 300 0 0 {name=MEDIUM7 wn=0.3 wp=0.6 l=0.3 wc=0.15 lc=3 fingers=2 coupling=2}
C {lab_pin.sym} 1340 280 0 0 {name=l112 sig_type=std_logic lab=P6_MEDIUM}
C {lab_pin.sym} 1340 320 0 0 {name=l113 sig_type=std_logic lab=N6_MEDIUM}
C {lab_pin.sym} 1460 280 0 1 {name=l114 sig_type=std_logic lab=P7_MEDIUM}
C {lab_pin.sym} 1460 320 0 1 {name=l115 sig_type=std_logic lab=N7_MEDIUM}
C {lab_pin.sym} 1380 230 0 0 {name=l116 sig_type=std_logic lab=VS_MEDIUM}
C {lab_pin.sym} 1420 230 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {gnd.sym} 1400 370 0 0 {name=l118 lab=0}
C {lazuli/ringstage.sym} 1600 300 0 0 {name=MEDIUM8 wn=0.3 wp=0.6 l=0.3 wc=0.15 lc=3 fingers=2 coupling=2}
C {lab_pin.sym} 1540 280 0 0 {name=l119 sig_type=std_logic lab=P7_MEDIUM}
C {lab_pin.sym} 1540 320 0 0 {name=l120 sig_type=std_logic lab=N7_MEDIUM}
C {lab_pin.sym} 1660 280 0 1 {name=l121 sig_type=std_logic lab=P8_MEDIUM}
C {lab_pin.sym} 1660 320 0 1 {name=l122 sig_type=std_logic lab=N8_MEDIUM}
C {lab_pin.sym} 1580 230 0 0 {name=l123 sig_type=std_logic lab=VS_MEDIUM}
C {lab_pin.sym} 1620 230 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {gnd.sym} 1600 370 0 0 {name=l125 lab=0}
C {lazuli/ringstage.sym} 1800 300 0 0 {name=MEDIUM9 wn=0.3 wp=0.6 l=0.3 wc=0.15 lc=3 fingers=2 coupling=2}
C {lab_pin.sym} 1740 280 0 0 {name=l126 sig_type=std_logic lab=P8_MEDIUM}
C {lab_pin.sym} 1740 320 0 0 {name=l127 sig_type=std_logic lab=N8_MEDIUM}
C {lab_pin.sym} 1860 280 0 1 {name=l128 sig_type=std_logic lab=P9_MEDIUM}
C {lab_pin.sym} 1860 320 0 1 {name=l129 sig_type=std_logic lab=N9_MEDIUM}
C {lab_pin.sym} 1780 230 0 0 {name=l130 sig_type=std_logic lab=VS_MEDIUM}
C {lab_pin.sym} 1820 230 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {gnd.sym} 1800 370 0 0 {name=l132 lab=0}
C {isource.sym} -300 600 0 0 {name=ICCO value=4u}
C {lab_pin.sym} -300 570 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 630 0 0 {name=l134 sig_type=std_logic lab=VS_CCO}
C {lazuli/ringstage.sym} 200 600 0 0 {name=CCO1 wn=0.5 wp=1 l=0.13 wc=0.15 lc=2 fingers=2 coupling=2}
C {lab_pin.sym} 140 580 0 0 {name=l135 sig_type=std_logic lab=P9_CCO}
C {lab_pin.sym} 140 620 0 0 {name=l136 sig_type=std_logic lab=N9_CCO}
C {lab_pin.sym} 260 580 0 1 {name=l137 sig_type=std_logic lab=P1_CCO}
C {lab_pin.sym} 260 620 0 1 {name=l138 sig_type=std_logic lab=N1_CCO}
C {lab_pin.sym} 180 530 0 0 {name=l139 sig_type=std_logic lab=VS_CCO}
C {lab_pin.sym} 220 530 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {gnd.sym} 200 670 0 0 {name=l141 lab=0}
C {lazuli/ringstage.sym} 400 600 0 0 {name=CCO2 wn=0.5 wp=1 l=0.13 wc=0.15 lc=2 fingers=2 coupling=2}
C {lab_pin.sym} 340 580 0 0 {name=l142 sig_type=std_logic lab=P1_CCO}
C {lab_pin.sym} 340 620 0 0 {name=l143 sig_type=std_logic lab=N1_CCO}
C {lab_pin.sym} 460 580 0 1 {name=l144 sig_type=std_logic lab=P2_CCO}
C {lab_pin.sym} 460 620 0 1 {name=l145 sig_type=std_logic lab=N2_CCO}
C {lab_pin.sym} 380 530 0 0 {name=l146 sig_type=std_logic lab=VS_CCO}
C {lab_pin.sym} 420 530 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {gnd.sym} 400 670 0 0 {name=l148 lab=0}
C {lazuli/ringstage.sym} 600 600 0 0 {name=CCO3 wn=0.5 wp=1 l=0.13 wc=0.15 lc=2 fingers=2 coupling=2}
C {lab_pin.sym} 540 580 0 0 {name=l149 sig_type=std_logic lab=P2_CCO}
C {lab_pin.sym} 540 620 0 0 {name=l150 sig_type=std_logic lab=N2_CCO}
C {lab_pin.sym} 660 580 0 1 {name=l151 sig_type=std_logic lab=P3_CCO}
C {lab_pin.sym} 660 620 0 1 {name=l152 sig_type=std_logic lab=N3_CCO}
C {lab_pin.sym} 580 530 0 0 {name=l153 sig_type=std_logic lab=VS_CCO}
C {lab_pin.sym} 620 530 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {gnd.sym} 600 670 0 0 {name=l155 lab=0}
C {lazuli/ringstage.sym} 800 600 0 0 {name=CCO4 wn=0.5 wp=1 l=0.13 wc=0.15 lc=2 fingers=2 coupling=2}
C {lab_pin.sym} 740 580 0 0 {name=l156 sig_type=std_logic lab=P3_CCO}
C {lab_pin.sym} 740 620 0 0 {name=l157 sig_type=std_logic lab=N3_CCO}
C {lab_pin.sym} 860 580 0 1 {name=l158 sig_type=std_logic lab=P4_CCO}
C {lab_pin.sym} 860 620 0 1 {name=l159 sig_type=std_logic lab=N4_CCO}
C {lab_pin.sym} 780 530 0 0 {name=l160 sig_type=std_logic lab=VS_CCO}
C {lab_pin.sym} 820 530 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {gnd.sym} 800 670 0 0 {name=l162 lab=0}
C {lazuli/ringstage.sym} 1000 600 0 0 {name=CCO5 wn=0.5 wp=1 l=0.13 wc=0.15 lc=2 fingers=2 coupling=2}
C {lab_pin.sym} 940 580 0 0 {name=l163 sig_type=std_logic lab=P4_CCO}
C {lab_pin.sym} 940 620 0 0 {name=l164 sig_type=std_logic lab=N4_CCO}
C {lab_pin.sym} 1060 580 0 1 {name=l165 sig_type=std_logic lab=P5_CCO}
C {lab_pin.sym} 1060 620 0 1 {name=l166 sig_type=std_logic lab=N5_CCO}
C {lab_pin.sym} 980 530 0 0 {name=l167 sig_type=std_logic lab=VS_CCO}
C {lab_pin.sym} 1020 530 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {gnd.sym} 1000 670 0 0 {name=l169 lab=0}
C {lazuli/ringstage.sym} 1200 600 0 0 {name=CCO6 wn=0.5 wp=1 l=0.13 wc=0.15 lc=2 fingers=2 coupling=2}
C {lab_pin.sym} 1140 580 0 0 {name=l170 sig_type=std_logic lab=P5_CCO}
C {lab_pin.sym} 1140 620 0 0 {name=l171 sig_type=std_logic lab=N5_CCO}
C {lab_pin.sym} 1260 580 0 1 {name=l172 sig_type=std_logic lab=P6_CCO}
C {lab_pin.sym} 1260 620 0 1 {name=l173 sig_type=std_logic lab=N6_CCO}
C {lab_pin.sym} 1180 530 0 0 {name=l174 sig_type=std_logic lab=VS_CCO}
C {lab_pin.sym} 1220 530 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {gnd.sym} 1200 670 0 0 {name=l176 lab=0}
C {lazuli/ringstage.sym} 1400 600 0 0 {name=CCO7 wn=0.5 wp=1 l=0.13 wc=0.15 lc=2 fingers=2 coupling=2}
C {lab_pin.sym} 1340 580 0 0 {name=l177 sig_type=std_logic lab=P6_CCO}
C {lab_pin.sym} 1340 620 0 0 {name=l178 sig_type=std_logic lab=N6_CCO}
C {lab_pin.sym} 1460 580 0 1 {name=l179 sig_type=std_logic lab=P7_CCO}
C {lab_pin.sym} 1460 620 0 1 {name=l180 sig_type=std_logic lab=N7_CCO}
C {lab_pin.sym} 1380 530 0 0 {name=l181 sig_type=std_logic lab=VS_CCO}
C {lab_pin.sym} 1420 530 0 0 {name=l182 sig_type=std_logic lab=VDD}
C {gnd.sym} 1400 670 0 0 {name=l183 lab=0}
C {lazuli/ringstage.sym} 1600 600 0 0 {name=CCO8 wn=0.5 wp=1 l=0.13 wc=0.15 lc=2 fingers=2 coupling=2}
C {lab_pin.sym} 1540 580 0 0 {name=l184 sig_type=std_logic lab=P7_CCO}
C {lab_pin.sym} 1540 620 0 0 {name=l185 sig_type=std_logic lab=N7_CCO}
C {lab_pin.sym} 1660 580 0 1 {name=l186 sig_type=std_logic lab=P8_CCO}
C {lab_pin.sym} 1660 620 0 1 {name=l187 sig_type=std_logic lab=N8_CCO}
C {lab_pin.sym} 1580 530 0 0 {name=l188 sig_type=std_logic lab=VS_CCO}
C {lab_pin.sym} 1620 530 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {gnd.sym} 1600 670 0 0 {name=l190 lab=0}
C {lazuli/ringstage.sym} 1800 600 0 0 {name=CCO9 wn=0.5 wp=1 l=0.13 wc=0.15 lc=2 fingers=2 coupling=2}
C {lab_pin.sym} 1740 580 0 0 {name=l191 sig_type=std_logic lab=P8_CCO}
C {lab_pin.sym} 1740 620 0 0 {name=l192 sig_type=std_logic lab=N8_CCO}
C {lab_pin.sym} 1860 580 0 1 {name=l193 sig_type=std_logic lab=P9_CCO}
C {lab_pin.sym} 1860 620 0 1 {name=l194 sig_type=std_logic lab=N9_CCO}
C {lab_pin.sym} 1780 530 0 0 {name=l195 sig_type=std_logic lab=VS_CCO}
C {lab_pin.sym} 1820 530 0 0 {name=l196 sig_type=std_logic lab=VDD}
C {gnd.sym} 1800 670 0 0 {name=l197 lab=0}
C {code_shown.sym} -700 1000 0 0 {name=CONTROL only_toplevel=true value="* alternate levels round each ring, so that no ring waits on noise to start
.ic v(P1_SMALL)=0 v(N1_SMALL)=0.6 v(P2_SMALL)=0.6 v(N2_SMALL)=0 v(P3_SMALL)=0 v(N3_SMALL)=0.6 v(P4_SMALL)=0.6 v(N4_SMALL)=0 v(P5_SMALL)=0
.ic v(N5_SMALL)=0.6 v(P6_SMALL)=0.6 v(N6_SMALL)=0 v(P7_SMALL)=0 v(N7_SMALL)=0.6 v(P8_SMALL)=0.6 v(N8_SMALL)=0 v(P9_SMALL)=0 v(N9_SMALL)=0.6
.ic v(P1_MEDIUM)=0 v(N1_MEDIUM)=0.6 v(P2_MEDIUM)=0.6 v(N2_MEDIUM)=0 v(P3_MEDIUM)=0 v(N3_MEDIUM)=0.6 v(P4_MEDIUM)=0.6 v(N4_MEDIUM)=0 v(P5_MEDIUM)=0
.ic v(N5_MEDIUM)=0.6 v(P6_MEDIUM)=0.6 v(N6_MEDIUM)=0 v(P7_MEDIUM)=0 v(N7_MEDIUM)=0.6 v(P8_MEDIUM)=0.6 v(N8_MEDIUM)=0 v(P9_MEDIUM)=0 v(N9_MEDIUM)=0.6
.ic v(P1_CCO)=0 v(N1_CCO)=0.6 v(P2_CCO)=0.6 v(N2_CCO)=0 v(P3_CCO)=0 v(N3_CCO)=0.6 v(P4_CCO)=0.6 v(N4_CCO)=0 v(P5_CCO)=0
.ic v(N5_CCO)=0.6 v(P6_CCO)=0.6 v(N6_CCO)=0 v(P7_CCO)=0 v(N7_CCO)=0.6 v(P8_CCO)=0.6 v(N8_CCO)=0 v(P9_CCO)=0 v(N9_CCO)=0.6
.control

* floor currents
let i_floor_small_ua = @ismall[dc]*1e6
echo \\"i_floor_small_ua = $&i_floor_small_ua\\"
let i_floor_medium_ua = @imedium[dc]*1e6
echo \\"i_floor_medium_ua = $&i_floor_medium_ua\\"
let i_floor_cco_ua = @icco[dc]*1e6
echo \\"i_floor_cco_ua = $&i_floor_cco_ua\\"
tran 1n 3u

* -1 marks a ring that swings by less than 0.1 V, or by less than 90 % of its swing four periods earlier

* small ring at the floor
meas tran vs_floor_small avg v(vs_small) from=1.2u to=3u
meas tran mid_floor_small avg v(p9_small) from=1.2u to=3u
meas tran ta_floor_small when v(p9_small)=$&mid_floor_small rise=1 from=1.2u
meas tran tb_floor_small when v(p9_small)=$&mid_floor_small rise=5 from=1.2u
let te_floor_small = 2*ta_floor_small - tb_floor_small
meas tran high_floor_small max v(p9_small) from=$&ta_floor_small to=$&tb_floor_small
meas tran low_floor_small min v(p9_small) from=$&ta_floor_small to=$&tb_floor_small
meas tran early_high_floor_small max v(p9_small) from=$&te_floor_small to=$&ta_floor_small
meas tran early_low_floor_small min v(p9_small) from=$&te_floor_small to=$&ta_floor_small
let swing_floor_small = high_floor_small - low_floor_small
let f_floor_small = 4e-6/(tb_floor_small - ta_floor_small)
if swing_floor_small < 0.1 | swing_floor_small < 0.9*(early_high_floor_small - early_low_floor_small)
  let f_floor_small = -1
end
echo \\"f_floor_small_mhz = $&f_floor_small\\"
echo \\"swing_floor_small_v = $&swing_floor_small\\"
echo \\"vs_floor_small_v = $&vs_floor_small\\"
set floor_small = $&f_floor_small

* medium ring at the floor
meas tran vs_floor_medium avg v(vs_medium) from=1.2u to=3u
meas tran mid_floor_medium avg v(p9_medium) from=1.2u to=3u
meas tran ta_floor_medium when v(p9_medium)=$&mid_floor_medium rise=1 from=1.2u
meas tran tb_floor_medium when v(p9_medium)=$&mid_floor_medium rise=5 from=1.2u
let te_floor_medium = 2*ta_floor_medium - tb_floor_medium
meas tran high_floor_medium max v(p9_medium) from=$&ta_floor_medium to=$&tb_floor_medium
meas tran low_floor_medium min v(p9_medium) from=$&ta_floor_medium to=$&tb_floor_medium
meas tran early_high_floor_medium max v(p9_medium) from=$&te_floor_medium to=$&ta_floor_medium
meas tran early_low_floor_medium min v(p9_medium) from=$&te_floor_medium to=$&ta_floor_medium
let swing_floor_medium = high_floor_medium - low_floor_medium
let f_floor_medium = 4e-6/(tb_floor_medium - ta_floor_medium)
if swing_floor_medium < 0.1 | swing_floor_medium < 0.9*(early_high_floor_medium - early_low_floor_medium)
  let f_floor_medium = -1
end
echo \\"f_floor_medium_mhz = $&f_floor_medium\\"
echo \\"swing_floor_medium_v = $&swing_floor_medium\\"
echo \\"vs_floor_medium_v = $&vs_floor_medium\\"
set floor_medium = $&f_floor_medium

* cco ring at the floor
meas tran vs_floor_cco avg v(vs_cco) from=1.2u to=3u
meas tran mid_floor_cco avg v(p9_cco) from=1.2u to=3u
meas tran ta_floor_cco when v(p9_cco)=$&mid_floor_cco rise=1 from=1.2u
meas tran tb_floor_cco when v(p9_cco)=$&mid_floor_cco rise=5 from=1.2u
let te_floor_cco = 2*ta_floor_cco - tb_floor_cco
meas tran high_floor_cco max v(p9_cco) from=$&ta_floor_cco to=$&tb_floor_cco
meas tran low_floor_cco min v(p9_cco) from=$&ta_floor_cco to=$&tb_floor_cco
meas tran early_high_floor_cco max v(p9_cco) from=$&te_floor_cco to=$&ta_floor_cco
meas tran early_low_floor_cco min v(p9_cco) from=$&te_floor_cco to=$&ta_floor_cco
let swing_floor_cco = high_floor_cco - low_floor_cco
let f_floor_cco = 4e-6/(tb_floor_cco - ta_floor_cco)
if swing_floor_cco < 0.1 | swing_floor_cco < 0.9*(early_high_floor_cco - early_low_floor_cco)
  let f_floor_cco = -1
end
echo \\"f_floor_cco_mhz = $&f_floor_cco\\"
echo \\"swing_floor_cco_v = $&swing_floor_cco\\"
echo \\"vs_floor_cco_v = $&vs_floor_cco\\"
set floor_cco = $&f_floor_cco

* largest currents
alter ismall dc = 30u
alter imedium dc = 30u
alter icco dc = 23u
tran 0.5n 0.8u
let i_max_small_ua = @ismall[dc]*1e6
echo \\"i_max_small_ua = $&i_max_small_ua\\"
let i_max_medium_ua = @imedium[dc]*1e6
echo \\"i_max_medium_ua = $&i_max_medium_ua\\"
let i_max_cco_ua = @icco[dc]*1e6
echo \\"i_max_cco_ua = $&i_max_cco_ua\\"

* small ring at the largest current
meas tran vs_max_small avg v(vs_small) from=0.4u to=0.8u
meas tran mid_max_small avg v(p9_small) from=0.4u to=0.8u
meas tran ta_max_small when v(p9_small)=$&mid_max_small rise=1 from=0.4u
meas tran tb_max_small when v(p9_small)=$&mid_max_small rise=5 from=0.4u
let te_max_small = 2*ta_max_small - tb_max_small
meas tran high_max_small max v(p9_small) from=$&ta_max_small to=$&tb_max_small
meas tran low_max_small min v(p9_small) from=$&ta_max_small to=$&tb_max_small
meas tran early_high_max_small max v(p9_small) from=$&te_max_small to=$&ta_max_small
meas tran early_low_max_small min v(p9_small) from=$&te_max_small to=$&ta_max_small
let swing_max_small = high_max_small - low_max_small
let f_max_small = 4e-6/(tb_max_small - ta_max_small)
if swing_max_small < 0.1 | swing_max_small < 0.9*(early_high_max_small - early_low_max_small)
  let f_max_small = -1
end
echo \\"f_max_small_mhz = $&f_max_small\\"
echo \\"swing_max_small_v = $&swing_max_small\\"
echo \\"vs_max_small_v = $&vs_max_small\\"

* medium ring at the largest current
meas tran vs_max_medium avg v(vs_medium) from=0.4u to=0.8u
meas tran mid_max_medium avg v(p9_medium) from=0.4u to=0.8u
meas tran ta_max_medium when v(p9_medium)=$&mid_max_medium rise=1 from=0.4u
meas tran tb_max_medium when v(p9_medium)=$&mid_max_medium rise=5 from=0.4u
let te_max_medium = 2*ta_max_medium - tb_max_medium
meas tran high_max_medium max v(p9_medium) from=$&ta_max_medium to=$&tb_max_medium
meas tran low_max_medium min v(p9_medium) from=$&ta_max_medium to=$&tb_max_medium
meas tran early_high_max_medium max v(p9_medium) from=$&te_max_medium to=$&ta_max_medium
meas tran early_low_max_medium min v(p9_medium) from=$&te_max_medium to=$&ta_max_medium
let swing_max_medium = high_max_medium - low_max_medium
let f_max_medium = 4e-6/(tb_max_medium - ta_max_medium)
if swing_max_medium < 0.1 | swing_max_medium < 0.9*(early_high_max_medium - early_low_max_medium)
  let f_max_medium = -1
end
echo \\"f_max_medium_mhz = $&f_max_medium\\"
echo \\"swing_max_medium_v = $&swing_max_medium\\"
echo \\"vs_max_medium_v = $&vs_max_medium\\"

* cco ring at the largest current
meas tran vs_max_cco avg v(vs_cco) from=0.4u to=0.8u
meas tran mid_max_cco avg v(p9_cco) from=0.4u to=0.8u
meas tran ta_max_cco when v(p9_cco)=$&mid_max_cco rise=1 from=0.4u
meas tran tb_max_cco when v(p9_cco)=$&mid_max_cco rise=5 from=0.4u
let te_max_cco = 2*ta_max_cco - tb_max_cco
meas tran high_max_cco max v(p9_cco) from=$&ta_max_cco to=$&tb_max_cco
meas tran low_max_cco min v(p9_cco) from=$&ta_max_cco to=$&tb_max_cco
meas tran early_high_max_cco max v(p9_cco) from=$&te_max_cco to=$&ta_max_cco
meas tran early_low_max_cco min v(p9_cco) from=$&te_max_cco to=$&ta_max_cco
let swing_max_cco = high_max_cco - low_max_cco
let f_max_cco = 4e-6/(tb_max_cco - ta_max_cco)
if swing_max_cco < 0.1 | swing_max_cco < 0.9*(early_high_max_cco - early_low_max_cco)
  let f_max_cco = -1
end
echo \\"f_max_cco_mhz = $&f_max_cco\\"
echo \\"swing_max_cco_v = $&swing_max_cco\\"
echo \\"vs_max_cco_v = $&vs_max_cco\\"

* ranges
let range_small = f_max_small/$floor_small
echo \\"range_small = $&range_small\\"
let range_medium = f_max_medium/$floor_medium
echo \\"range_medium = $&range_medium\\"
let range_cco = f_max_cco/$floor_cco
echo \\"range_cco = $&range_cco\\"
.endc"}
