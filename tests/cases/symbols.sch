v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
symbols.sch  one symbol for every size in lib
----------------------------------------------------------------------} -100 -400 0 0 0.3 0.3 {}
C {lazuli/respair.sym} 0 0 0 0 {name=R1 type=rppd r=10000 w=0.5 nseg=4 pattern=centroid guard=1}
C {lab_pin.sym} -60 -30 0 0 {name=l1 sig_type=std_logic lab=A1_small}
C {lab_pin.sym} -60 30 0 0 {name=l2 sig_type=std_logic lab=A2_small}
C {lab_pin.sym} 60 -30 0 1 {name=l3 sig_type=std_logic lab=B1_small}
C {lab_pin.sym} 60 30 0 1 {name=l4 sig_type=std_logic lab=B2_small}
C {lab_pin.sym} 0 70 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lazuli/respair.sym} 400 0 0 0 {name=R2 type=rhigh r=200000 w=1.0 nseg=6 pattern=interdigitated guard=1}
C {lab_pin.sym} 340 -30 0 0 {name=l6 sig_type=std_logic lab=A1_medium}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=A2_medium}
C {lab_pin.sym} 460 -30 0 1 {name=l8 sig_type=std_logic lab=B1_medium}
C {lab_pin.sym} 460 30 0 1 {name=l9 sig_type=std_logic lab=B2_medium}
C {lab_pin.sym} 400 70 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lazuli/respair.sym} 800 0 0 0 {name=R3 type=rsil r=60000 w=0.5 nseg=48 pattern=centroid run=8 guard=1}
C {lab_pin.sym} 740 -30 0 0 {name=l11 sig_type=std_logic lab=A1_ppf}
C {lab_pin.sym} 740 30 0 0 {name=l12 sig_type=std_logic lab=A2_ppf}
C {lab_pin.sym} 860 -30 0 1 {name=l13 sig_type=std_logic lab=B1_ppf}
C {lab_pin.sym} 860 30 0 1 {name=l14 sig_type=std_logic lab=B2_ppf}
C {lab_pin.sym} 800 70 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lazuli/respair.sym} 1200 0 0 0 {name=R4 type=rppd r=10000 w=0.5 nseg=4 pattern=interdigitated guard=0}
C {lab_pin.sym} 1140 -30 0 0 {name=l82 sig_type=std_logic lab=A1_bare}
C {lab_pin.sym} 1140 30 0 0 {name=l83 sig_type=std_logic lab=A2_bare}
C {lab_pin.sym} 1260 -30 0 1 {name=l84 sig_type=std_logic lab=B1_bare}
C {lab_pin.sym} 1260 30 0 1 {name=l85 sig_type=std_logic lab=B2_bare}
C {lab_pin.sym} 1200 70 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lazuli/respair.sym} 1600 0 0 0 {name=R5 type=rsil r=1913 w=2.17 nseg=6 pattern=centroid guard=1}
C {lab_pin.sym} 1540 -30 0 0 {name=l271 sig_type=std_logic lab=A1_rsil_1k9}
C {lab_pin.sym} 1540 30 0 0 {name=l272 sig_type=std_logic lab=A2_rsil_1k9}
C {lab_pin.sym} 1660 -30 0 1 {name=l273 sig_type=std_logic lab=B1_rsil_1k9}
C {lab_pin.sym} 1660 30 0 1 {name=l274 sig_type=std_logic lab=B2_rsil_1k9}
C {lab_pin.sym} 1600 70 0 0 {name=l275 sig_type=std_logic lab=VSS}
C {lazuli/respair.sym} 2000 0 0 0 {name=R6 type=rsil r=1006 w=2.11 nseg=6 pattern=interdigitated guard=1}
C {lab_pin.sym} 1940 -30 0 0 {name=l276 sig_type=std_logic lab=A1_rsil_1k0}
C {lab_pin.sym} 1940 30 0 0 {name=l277 sig_type=std_logic lab=A2_rsil_1k0}
C {lab_pin.sym} 2060 -30 0 1 {name=l278 sig_type=std_logic lab=B1_rsil_1k0}
C {lab_pin.sym} 2060 30 0 1 {name=l279 sig_type=std_logic lab=B2_rsil_1k0}
C {lab_pin.sym} 2000 70 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {lazuli/respair.sym} 2400 0 0 0 {name=R7 type=rsil r=1379 w=1.17 nseg=4 pattern=centroid guard=1}
C {lab_pin.sym} 2340 -30 0 0 {name=l281 sig_type=std_logic lab=A1_rsil_1k4}
C {lab_pin.sym} 2340 30 0 0 {name=l282 sig_type=std_logic lab=A2_rsil_1k4}
C {lab_pin.sym} 2460 -30 0 1 {name=l283 sig_type=std_logic lab=B1_rsil_1k4}
C {lab_pin.sym} 2460 30 0 1 {name=l284 sig_type=std_logic lab=B2_rsil_1k4}
C {lab_pin.sym} 2400 70 0 0 {name=l285 sig_type=std_logic lab=VSS}
C {lazuli/respair.sym} 2800 0 0 0 {name=R8 type=rhigh r=4083 w=1.77 nseg=4 pattern=centroid guard=1}
C {lab_pin.sym} 2740 -30 0 0 {name=l286 sig_type=std_logic lab=A1_rhigh_4k1}
C {lab_pin.sym} 2740 30 0 0 {name=l287 sig_type=std_logic lab=A2_rhigh_4k1}
C {lab_pin.sym} 2860 -30 0 1 {name=l288 sig_type=std_logic lab=B1_rhigh_4k1}
C {lab_pin.sym} 2860 30 0 1 {name=l289 sig_type=std_logic lab=B2_rhigh_4k1}
C {lab_pin.sym} 2800 70 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {lazuli/respair.sym} 3200 0 0 0 {name=R9 type=rhigh r=5000000 w=0.5 nseg=16 pattern=centroid guard=1}
C {lab_pin.sym} 3140 -30 0 0 {name=l291 sig_type=std_logic lab=A1_bias}
C {lab_pin.sym} 3140 30 0 0 {name=l292 sig_type=std_logic lab=A2_bias}
C {lab_pin.sym} 3260 -30 0 1 {name=l293 sig_type=std_logic lab=B1_bias}
C {lab_pin.sym} 3260 30 0 1 {name=l294 sig_type=std_logic lab=B2_bias}
C {lab_pin.sym} 3200 70 0 0 {name=l295 sig_type=std_logic lab=VSS}
C {lazuli/guardring.sym} 0 400 0 0 {name=G1 kind=ptap box="0 0 2 2" width=0.5 pitch=0.5 nwell=0 net=auto}
C {lab_pin.sym} 0 460 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lazuli/guardring.sym} 300 400 0 0 {name=G2 kind=ptap box="0 0 20 10" width=0.5 pitch=0.5 nwell=0 net=auto}
C {lab_pin.sym} 300 460 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lazuli/guardring.sym} 600 400 0 0 {name=G3 kind=ptap box="0 0 60 40" width=1.0 pitch=0.68 nwell=0 net=auto}
C {lab_pin.sym} 600 460 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lazuli/guardring.sym} 900 400 0 0 {name=G4 kind=ntap box="0 0 2 2" width=0.5 pitch=0.5 nwell=0 net=auto}
C {lab_pin.sym} 900 460 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lazuli/guardring.sym} 1200 400 0 0 {name=G5 kind=ntap box="0 0 20 10" width=0.5 pitch=0.5 nwell=1 net=auto}
C {lab_pin.sym} 1200 460 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lazuli/guardring.sym} 1500 400 0 0 {name=G6 kind=ntap box="0 0 60 40" width=1.0 pitch=0.68 nwell=1 net=auto}
C {lab_pin.sym} 1500 460 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lazuli/cappair.sym} 0 800 0 0 {name=C1 c=200 array=2 dummies=0 guard=1}
C {lab_pin.sym} -60 770 0 0 {name=l22 sig_type=std_logic lab=A1_csmall}
C {lab_pin.sym} -60 830 0 0 {name=l23 sig_type=std_logic lab=A2_csmall}
C {lab_pin.sym} 60 770 0 1 {name=l24 sig_type=std_logic lab=B1_csmall}
C {lab_pin.sym} 60 830 0 1 {name=l25 sig_type=std_logic lab=B2_csmall}
C {lab_pin.sym} 0 870 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lazuli/cappair.sym} 400 800 0 0 {name=C2 c=600 array=4 dummies=1 guard=1}
C {lab_pin.sym} 340 770 0 0 {name=l27 sig_type=std_logic lab=A1_cmedium}
C {lab_pin.sym} 340 830 0 0 {name=l28 sig_type=std_logic lab=A2_cmedium}
C {lab_pin.sym} 460 770 0 1 {name=l29 sig_type=std_logic lab=B1_cmedium}
C {lab_pin.sym} 460 830 0 1 {name=l30 sig_type=std_logic lab=B2_cmedium}
C {lab_pin.sym} 400 870 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lazuli/cappair.sym} 800 800 0 0 {name=C3 c=500 array=2 dummies=0 guard=1}
C {lab_pin.sym} 740 770 0 0 {name=l32 sig_type=std_logic lab=A1_cppf}
C {lab_pin.sym} 740 830 0 0 {name=l33 sig_type=std_logic lab=A2_cppf}
C {lab_pin.sym} 860 770 0 1 {name=l34 sig_type=std_logic lab=B1_cppf}
C {lab_pin.sym} 860 830 0 1 {name=l35 sig_type=std_logic lab=B2_cppf}
C {lab_pin.sym} 800 870 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lazuli/mirror.sym} 0 1200 0 0 {name=M1 w=1 l=1 fingers=4 ratio="1 1" pattern=centroid guard=1}
C {lab_pin.sym} -60 1150 0 0 {name=l37 sig_type=std_logic lab=D0_pair}
C {lab_pin.sym} -60 1170 0 0 {name=l38 sig_type=std_logic lab=D1_pair}
C {lab_pin.sym} 60 1200 0 1 {name=l39 sig_type=std_logic lab=G_pair}
C {lab_pin.sym} 0 1110 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {lazuli/mirror.sym} 400 1200 0 0 {name=M2 w=1 l=0.5 fingers=4 ratio="1 2 2" pattern=interdigitated guard=1}
C {lab_pin.sym} 340 1150 0 0 {name=l41 sig_type=std_logic lab=D0_split}
C {lab_pin.sym} 340 1170 0 0 {name=l42 sig_type=std_logic lab=D1_split}
C {lab_pin.sym} 340 1190 0 0 {name=l43 sig_type=std_logic lab=D2_split}
C {lab_pin.sym} 460 1200 0 1 {name=l44 sig_type=std_logic lab=G_split}
C {lab_pin.sym} 400 1110 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lazuli/mirror.sym} 800 1200 0 0 {name=M3 w=2 l=4 fingers=4 ratio="1 1 1" pattern=centroid guard=1}
C {lab_pin.sym} 740 1150 0 0 {name=l46 sig_type=std_logic lab=D0_pump}
C {lab_pin.sym} 740 1170 0 0 {name=l47 sig_type=std_logic lab=D1_pump}
C {lab_pin.sym} 740 1190 0 0 {name=l48 sig_type=std_logic lab=D2_pump}
C {lab_pin.sym} 860 1200 0 1 {name=l49 sig_type=std_logic lab=G_pump}
C {lab_pin.sym} 800 1110 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lazuli/mirror.sym} 1200 1200 0 0 {name=M4 w=0.5 l=0.5 fingers=4 ratio="1 2" pattern=centroid guard=0}
C {lab_pin.sym} 1140 1150 0 0 {name=l87 sig_type=std_logic lab=D0_bare}
C {lab_pin.sym} 1140 1170 0 0 {name=l88 sig_type=std_logic lab=D1_bare}
C {lab_pin.sym} 1260 1200 0 1 {name=l89 sig_type=std_logic lab=G_bare}
C {lab_pin.sym} 1200 1110 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {lazuli/gate_inv.sym} 0 1600 0 0 {name=U1 drive=1}
C {lab_pin.sym} -60 1600 0 0 {name=l51 sig_type=std_logic lab=A_inv1}
C {lab_pin.sym} 60 1600 0 1 {name=l52 sig_type=std_logic lab=Y_inv1}
C {lab_pin.sym} 0 1560 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1640 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 300 1600 0 0 {name=U2 drive=4}
C {lab_pin.sym} 240 1600 0 0 {name=l55 sig_type=std_logic lab=A_inv4}
C {lab_pin.sym} 360 1600 0 1 {name=l56 sig_type=std_logic lab=Y_inv4}
C {lab_pin.sym} 300 1560 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 1640 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lazuli/gate_nand2.sym} 600 1600 0 0 {name=U3 drive=1}
C {lab_pin.sym} 540 1590 0 0 {name=l59 sig_type=std_logic lab=A_nand2}
C {lab_pin.sym} 540 1610 0 0 {name=l60 sig_type=std_logic lab=B_nand2}
C {lab_pin.sym} 660 1600 0 1 {name=l61 sig_type=std_logic lab=Y_nand2}
C {lab_pin.sym} 590 1560 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 590 1640 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lazuli/gate_nor2.sym} 900 1600 0 0 {name=U4 drive=1}
C {lab_pin.sym} 840 1590 0 0 {name=l64 sig_type=std_logic lab=A_nor2}
C {lab_pin.sym} 840 1610 0 0 {name=l65 sig_type=std_logic lab=B_nor2}
C {lab_pin.sym} 960 1600 0 1 {name=l66 sig_type=std_logic lab=Y_nor2}
C {lab_pin.sym} 890 1560 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 890 1640 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lazuli/gate_tg.sym} 1200 1600 0 0 {name=U5 drive=1}
C {lab_pin.sym} 1140 1600 0 0 {name=l69 sig_type=std_logic lab=A_tg}
C {lab_pin.sym} 1260 1600 0 1 {name=l70 sig_type=std_logic lab=B_tg}
C {lab_pin.sym} 1200 1560 0 0 {name=l71 sig_type=std_logic lab=C_tg}
C {lab_pin.sym} 1200 1640 0 0 {name=l72 sig_type=std_logic lab=CB_tg}
C {lab_pin.sym} 1240 1560 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 1640 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lazuli/gate_dff.sym} 1500 1600 0 0 {name=U6 drive=1}
C {lab_pin.sym} 1440 1570 0 0 {name=l75 sig_type=std_logic lab=D_dff}
C {lab_pin.sym} 1440 1600 0 0 {name=l76 sig_type=std_logic lab=CK_dff}
C {lab_pin.sym} 1440 1630 0 0 {name=l77 sig_type=std_logic lab=R_dff}
C {lab_pin.sym} 1560 1570 0 1 {name=l78 sig_type=std_logic lab=Q_dff}
C {lab_pin.sym} 1560 1630 0 1 {name=l79 sig_type=std_logic lab=QN_dff}
C {lab_pin.sym} 1500 1530 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 1670 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lazuli/ringstage.sym} 0 2000 0 0 {name=S1 wn=0.15 wp=0.3 l=0.5 wc=0.15 lc=2 fingers=2 coupling=2}
C {lab_pin.sym} -60 1980 0 0 {name=l151 sig_type=std_logic lab=INP_stage}
C {lab_pin.sym} -60 2020 0 0 {name=l152 sig_type=std_logic lab=INN_stage}
C {lab_pin.sym} 60 1980 0 1 {name=l153 sig_type=std_logic lab=OUTP_stage}
C {lab_pin.sym} 60 2020 0 1 {name=l154 sig_type=std_logic lab=OUTN_stage}
C {lab_pin.sym} -20 1930 0 0 {name=l155 sig_type=std_logic lab=VS_stage}
C {lab_pin.sym} 20 1930 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 2070 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {lazuli/ringstage.sym} 400 2000 0 0 {name=S2 wn=0.3 wp=0.6 l=0.3 wc=0.15 lc=3 fingers=2 coupling=2}
C {lab_pin.sym} 340 1980 0 0 {name=l158 sig_type=std_logic lab=INP_medium}
C {lab_pin.sym} 340 2020 0 0 {name=l159 sig_type=std_logic lab=INN_medium}
C {lab_pin.sym} 460 1980 0 1 {name=l160 sig_type=std_logic lab=OUTP_medium}
C {lab_pin.sym} 460 2020 0 1 {name=l161 sig_type=std_logic lab=OUTN_medium}
C {lab_pin.sym} 380 1930 0 0 {name=l162 sig_type=std_logic lab=VS_medium}
C {lab_pin.sym} 420 1930 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 2070 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {lazuli/ringstage.sym} 800 2000 0 0 {name=S3 wn=0.5 wp=1 l=0.13 wc=0.15 lc=2 fingers=2 coupling=2}
C {lab_pin.sym} 740 1980 0 0 {name=l165 sig_type=std_logic lab=INP_cco}
C {lab_pin.sym} 740 2020 0 0 {name=l166 sig_type=std_logic lab=INN_cco}
C {lab_pin.sym} 860 1980 0 1 {name=l167 sig_type=std_logic lab=OUTP_cco}
C {lab_pin.sym} 860 2020 0 1 {name=l168 sig_type=std_logic lab=OUTN_cco}
C {lab_pin.sym} 780 1930 0 0 {name=l169 sig_type=std_logic lab=VS_cco}
C {lab_pin.sym} 820 1930 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 2070 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lazuli/preamp.sym} 0 2400 0 0 {name=P1 wn=1 wp=2 l=0.5 fingers=2 enable=0 cross=0}
C {lab_pin.sym} -60 2370 0 0 {name=l251 sig_type=std_logic lab=INP_small}
C {lab_pin.sym} -60 2430 0 0 {name=l252 sig_type=std_logic lab=INN_small}
C {lab_pin.sym} 60 2430 0 1 {name=l253 sig_type=std_logic lab=OUTP_small}
C {lab_pin.sym} 60 2370 0 1 {name=l254 sig_type=std_logic lab=OUTN_small}
C {lab_pin.sym} 20 2310 0 0 {name=l255 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2490 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {lazuli/preamp.sym} 400 2400 0 0 {name=P2 wn=2 wp=4 l=10 fingers=2 enable=1 cross=0}
C {lab_pin.sym} 340 2370 0 0 {name=l257 sig_type=std_logic lab=INP_comp}
C {lab_pin.sym} 340 2430 0 0 {name=l258 sig_type=std_logic lab=INN_comp}
C {lab_pin.sym} 460 2430 0 1 {name=l259 sig_type=std_logic lab=OUTP_comp}
C {lab_pin.sym} 460 2370 0 1 {name=l260 sig_type=std_logic lab=OUTN_comp}
C {lab_pin.sym} 380 2490 0 0 {name=l261 sig_type=std_logic lab=EN_comp}
C {lab_pin.sym} 380 2310 0 0 {name=l262 sig_type=std_logic lab=ENB_comp}
C {lab_pin.sym} 420 2310 0 0 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2490 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {lazuli/preamp.sym} 800 2400 0 0 {name=P3 wn=1 wp=2 l=0.13 fingers=2 enable=1 cross=1}
C {lab_pin.sym} 860 2430 0 1 {name=l265 sig_type=std_logic lab=OUTP_latch}
C {lab_pin.sym} 860 2370 0 1 {name=l266 sig_type=std_logic lab=OUTN_latch}
C {lab_pin.sym} 780 2490 0 0 {name=l267 sig_type=std_logic lab=EN_latch}
C {lab_pin.sym} 780 2310 0 0 {name=l268 sig_type=std_logic lab=ENB_latch}
C {lab_pin.sym} 820 2310 0 0 {name=l269 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2490 0 0 {name=l270 sig_type=std_logic lab=VSS}
