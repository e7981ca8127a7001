v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
tsense_comparator.sch  chopped windowed comparator behind the attenuator
----------------------------------------------------------------------} -900 -600 0 0 0.3 0.3 {}
T {The coupling and shunt pairs divide each filter node onto C1 and C2,
and the rhigh pair holds their mean at VMID, the trip point of a
replica of the preamplifier. The preamplifier is powered while PN,
the divider's tap of P, is low. The input and output choppers swap on CHOP.
The first rise of SEL while W is high, from T/8 to 3T/8, sets a
NAND latch that W clears, so that COMP rises once a period whatever
SEL does after it. The cross-coupled latch is enabled two inverters
after COMP, once that latch holds the decision, so that it cannot
undo it.} -900 -500 0 0 0.25 0.25 {}
C {iopin.sym} -1000 -400 0 0 {name=p1 lab=O1}
C {iopin.sym} -1000 -360 0 0 {name=p2 lab=O2}
C {ipin.sym} -1000 -320 0 0 {name=p3 lab=PN}
C {ipin.sym} -1000 -280 0 0 {name=p4 lab=W}
C {ipin.sym} -1000 -240 0 0 {name=p5 lab=CHOP}
C {ipin.sym} -1000 -200 0 0 {name=p6 lab=CHOPB}
C {ipin.sym} -1000 -160 0 0 {name=p7 lab=EN}
C {opin.sym} -1000 -120 0 0 {name=p8 lab=COMP}
C {iopin.sym} -1000 -80 0 0 {name=p9 lab=VDD}
C {iopin.sym} -1000 -40 0 0 {name=p10 lab=VSS}
C {lazuli/cappair.sym} -600 0 0 0 {name=COUPLING c="[lazuli::size coupling c]" array="[lazuli::size coupling array]" dummies="[lazuli::size coupling dummies]" guard="[lazuli::size coupling guard]"}
C {lab_pin.sym} -660 -30 0 0 {name=l11 sig_type=std_logic lab=O1}
C {lab_pin.sym} -660 30 0 0 {name=l12 sig_type=std_logic lab=C1}
C {lab_pin.sym} -540 -30 0 1 {name=l13 sig_type=std_logic lab=O2}
C {lab_pin.sym} -540 30 0 1 {name=l14 sig_type=std_logic lab=C2}
C {lab_pin.sym} -600 70 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lazuli/cappair.sym} -400 0 0 0 {name=SHUNT c="[lazuli::size shunt c]" array="[lazuli::size shunt array]" dummies="[lazuli::size shunt dummies]" guard="[lazuli::size shunt guard]"}
C {lab_pin.sym} -460 -30 0 0 {name=l16 sig_type=std_logic lab=C1}
C {lab_pin.sym} -460 30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -340 -30 0 1 {name=l18 sig_type=std_logic lab=C2}
C {lab_pin.sym} -340 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 70 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lazuli/respair.sym} -200 0 0 0 {name=BIAS type="[lazuli::size bias type]" r="[lazuli::size bias r]" w="[lazuli::size bias w]" nseg="[lazuli::size bias nseg]" pattern="[lazuli::size bias pattern]" run="[lazuli::size bias run]" guard="[lazuli::size bias guard]"}
C {lab_pin.sym} -260 -30 0 0 {name=l21 sig_type=std_logic lab=C1}
C {lab_pin.sym} -260 30 0 0 {name=l22 sig_type=std_logic lab=VMID}
C {lab_pin.sym} -140 -30 0 1 {name=l23 sig_type=std_logic lab=C2}
C {lab_pin.sym} -140 30 0 1 {name=l24 sig_type=std_logic lab=VMID}
C {lab_pin.sym} -200 70 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} -600 300 0 0 {name=ENINV drive="[lazuli::size logic_inv drive]"}
C {lab_pin.sym} -660 300 0 0 {name=l26 sig_type=std_logic lab=EN}
C {lab_pin.sym} -540 300 0 1 {name=l27 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -600 260 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -600 340 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lazuli/preamp.sym} -300 300 0 0 {name=REPLICA wn="[lazuli::size replica wn]" wp="[lazuli::size replica wp]" l="[lazuli::size replica l]" fingers="[lazuli::size replica fingers]" enable="[lazuli::size replica enable]" cross=0}
C {lab_pin.sym} -360 270 0 0 {name=l30 sig_type=std_logic lab=VMID}
C {lab_pin.sym} -360 330 0 0 {name=l31 sig_type=std_logic lab=VMID}
C {lab_pin.sym} -240 330 0 1 {name=l32 sig_type=std_logic lab=VMID}
C {lab_pin.sym} -240 270 0 1 {name=l33 sig_type=std_logic lab=VMID}
C {lab_pin.sym} -320 390 0 0 {name=l34 sig_type=std_logic lab=EN}
C {lab_pin.sym} -320 210 0 0 {name=l35 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -280 210 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 390 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} -400 600 0 0 {name=WIN2 drive="[lazuli::size logic_inv drive]"}
C {lab_pin.sym} -460 600 0 0 {name=l38 sig_type=std_logic lab=PN}
C {lab_pin.sym} -340 600 0 1 {name=l39 sig_type=std_logic lab=ON}
C {lab_pin.sym} -400 560 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 640 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} -200 600 0 0 {name=WIN3 drive="[lazuli::size logic_inv drive]"}
C {lab_pin.sym} -260 600 0 0 {name=l42 sig_type=std_logic lab=ON}
C {lab_pin.sym} -140 600 0 1 {name=l43 sig_type=std_logic lab=ONB}
C {lab_pin.sym} -200 560 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 640 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lazuli/gate_tg.sym} 100 -100 0 0 {name=CHA drive="[lazuli::size logic_tg drive]"}
C {lab_pin.sym} 40 -100 0 0 {name=l46 sig_type=std_logic lab=C1}
C {lab_pin.sym} 160 -100 0 1 {name=l47 sig_type=std_logic lab=INP}
C {lab_pin.sym} 100 -140 0 0 {name=l48 sig_type=std_logic lab=CHOPB}
C {lab_pin.sym} 100 -60 0 0 {name=l49 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 140 -140 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 -60 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lazuli/gate_tg.sym} 100 50 0 0 {name=CHB drive="[lazuli::size logic_tg drive]"}
C {lab_pin.sym} 40 50 0 0 {name=l52 sig_type=std_logic lab=C2}
C {lab_pin.sym} 160 50 0 1 {name=l53 sig_type=std_logic lab=INN}
C {lab_pin.sym} 100 10 0 0 {name=l54 sig_type=std_logic lab=CHOPB}
C {lab_pin.sym} 100 90 0 0 {name=l55 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 140 10 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 90 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lazuli/gate_tg.sym} 100 200 0 0 {name=CHC drive="[lazuli::size logic_tg drive]"}
C {lab_pin.sym} 40 200 0 0 {name=l58 sig_type=std_logic lab=C1}
C {lab_pin.sym} 160 200 0 1 {name=l59 sig_type=std_logic lab=INN}
C {lab_pin.sym} 100 160 0 0 {name=l60 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 100 240 0 0 {name=l61 sig_type=std_logic lab=CHOPB}
C {lab_pin.sym} 140 160 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 240 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lazuli/gate_tg.sym} 100 350 0 0 {name=CHD drive="[lazuli::size logic_tg drive]"}
C {lab_pin.sym} 40 350 0 0 {name=l64 sig_type=std_logic lab=C2}
C {lab_pin.sym} 160 350 0 1 {name=l65 sig_type=std_logic lab=INP}
C {lab_pin.sym} 100 310 0 0 {name=l66 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 100 390 0 0 {name=l67 sig_type=std_logic lab=CHOPB}
C {lab_pin.sym} 140 310 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 390 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lazuli/preamp.sym} 400 100 0 0 {name=PREAMP wn="[lazuli::size preamp wn]" wp="[lazuli::size preamp wp]" l="[lazuli::size preamp l]" fingers="[lazuli::size preamp fingers]" enable="[lazuli::size preamp enable]" cross=0}
C {lab_pin.sym} 340 70 0 0 {name=l70 sig_type=std_logic lab=INP}
C {lab_pin.sym} 340 130 0 0 {name=l71 sig_type=std_logic lab=INN}
C {lab_pin.sym} 460 130 0 1 {name=l72 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 460 70 0 1 {name=l73 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 190 0 0 {name=l74 sig_type=std_logic lab=ON}
C {lab_pin.sym} 380 10 0 0 {name=l75 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 420 10 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 190 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lazuli/preamp.sym} 700 100 0 0 {name=LATCH wn="[lazuli::size latch wn]" wp="[lazuli::size latch wp]" l="[lazuli::size latch l]" fingers="[lazuli::size latch fingers]" enable="[lazuli::size latch enable]" cross="[lazuli::size latch cross]"}
C {lab_pin.sym} 760 130 0 1 {name=l78 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 760 70 0 1 {name=l79 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 680 190 0 0 {name=l80 sig_type=std_logic lab=LEN}
C {lab_pin.sym} 680 10 0 0 {name=l81 sig_type=std_logic lab=LENB}
C {lab_pin.sym} 720 10 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 190 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lazuli/gate_tg.sym} 1000 0 0 0 {name=CHE drive="[lazuli::size logic_tg drive]"}
C {lab_pin.sym} 940 0 0 0 {name=l84 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1060 0 0 1 {name=l85 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1000 -40 0 0 {name=l86 sig_type=std_logic lab=CHOPB}
C {lab_pin.sym} 1000 40 0 0 {name=l87 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 1040 -40 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 40 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lazuli/gate_tg.sym} 1000 150 0 0 {name=CHF drive="[lazuli::size logic_tg drive]"}
C {lab_pin.sym} 940 150 0 0 {name=l90 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1060 150 0 1 {name=l91 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1000 110 0 0 {name=l92 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 1000 190 0 0 {name=l93 sig_type=std_logic lab=CHOPB}
C {lab_pin.sym} 1040 110 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 190 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lazuli/gate_nand2.sym} 1250 100 0 0 {name=ARM drive="[lazuli::size logic_nand2 drive]"}
C {lab_pin.sym} 1190 90 0 0 {name=l96 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1190 110 0 0 {name=l97 sig_type=std_logic lab=W}
C {lab_pin.sym} 1310 100 0 1 {name=l98 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1240 60 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 140 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {lazuli/gate_nand2.sym} 1250 300 0 0 {name=HOLD drive="[lazuli::size logic_nand2 drive]"}
C {lab_pin.sym} 1190 290 0 0 {name=l105 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1190 310 0 0 {name=l106 sig_type=std_logic lab=COMPB}
C {lab_pin.sym} 1310 300 0 1 {name=l107 sig_type=std_logic lab=HELD}
C {lab_pin.sym} 1240 260 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 340 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lazuli/gate_nand2.sym} 1250 500 0 0 {name=HOLDB drive="[lazuli::size logic_nand2 drive]"}
C {lab_pin.sym} 1190 490 0 0 {name=l110 sig_type=std_logic lab=HELD}
C {lab_pin.sym} 1190 510 0 0 {name=l111 sig_type=std_logic lab=W}
C {lab_pin.sym} 1310 500 0 1 {name=l112 sig_type=std_logic lab=COMPB}
C {lab_pin.sym} 1240 460 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 540 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 1450 100 0 0 {name=OUT drive="[lazuli::size logic_inv drive]"}
C {lab_pin.sym} 1390 100 0 0 {name=l101 sig_type=std_logic lab=COMPB}
C {lab_pin.sym} 1510 100 0 1 {name=l102 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 1450 60 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1450 140 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 1450 300 0 0 {name=LATCHB drive="[lazuli::size logic_inv drive]"}
C {lab_pin.sym} 1390 300 0 0 {name=l115 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 1510 300 0 1 {name=l116 sig_type=std_logic lab=LENB}
C {lab_pin.sym} 1450 260 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1450 340 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 1450 500 0 0 {name=LATCHE drive="[lazuli::size logic_inv drive]"}
C {lab_pin.sym} 1390 500 0 0 {name=l119 sig_type=std_logic lab=LENB}
C {lab_pin.sym} 1510 500 0 1 {name=l120 sig_type=std_logic lab=LEN}
C {lab_pin.sym} 1450 460 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1450 540 0 0 {name=l122 sig_type=std_logic lab=VSS}
