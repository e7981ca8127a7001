v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
tsense_pfd.sch  phase-frequency detector of the sensor loop
----------------------------------------------------------------------} -900 -600 0 0 0.3 0.3 {}
T {UP is set by the comparator's rising edge and DN by the delayed Q
edge. Both are cleared together once both are set, after the
two inverters that set the width of the reset pulse. Both are also
held cleared while ARM (P in the sensor) or EN is low, so that an
edge is never paired with one of the period before, and a missing
comparator edge leaves DN asserted until P falls. ARM rises an eighth
of a period before the comparator can fire.} -900 -500 0 0 0.25 0.25 {}
C {ipin.sym} -800 -300 0 0 {name=p1 lab=COMP}
C {ipin.sym} -800 -260 0 0 {name=p2 lab=QD}
C {ipin.sym} -800 -220 0 0 {name=p3 lab=ARM}
C {ipin.sym} -800 -180 0 0 {name=p4 lab=EN}
C {opin.sym} -800 -140 0 0 {name=p5 lab=UP}
C {opin.sym} -800 -100 0 0 {name=p6 lab=UPB}
C {opin.sym} -800 -60 0 0 {name=p7 lab=DN}
C {opin.sym} -800 -20 0 0 {name=p8 lab=DNB}
C {iopin.sym} -800 20 0 0 {name=p9 lab=VDD}
C {iopin.sym} -800 60 0 0 {name=p10 lab=VSS}
C {lazuli/gate_dff.sym} 0 0 0 0 {name=UFF drive="[lazuli::size logic_dff drive]"}
C {lab_pin.sym} -60 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 0 0 0 {name=l12 sig_type=std_logic lab=COMP}
C {lab_pin.sym} -60 30 0 0 {name=l13 sig_type=std_logic lab=RST}
C {lab_pin.sym} 60 -30 0 1 {name=l14 sig_type=std_logic lab=UP}
C {lab_pin.sym} 60 30 0 1 {name=l15 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 0 -70 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 70 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lazuli/gate_dff.sym} 0 300 0 0 {name=DFF drive="[lazuli::size logic_dff drive]"}
C {lab_pin.sym} -60 270 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 300 0 0 {name=l19 sig_type=std_logic lab=QD}
C {lab_pin.sym} -60 330 0 0 {name=l20 sig_type=std_logic lab=RST}
C {lab_pin.sym} 60 270 0 1 {name=l21 sig_type=std_logic lab=DN}
C {lab_pin.sym} 60 330 0 1 {name=l22 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 0 230 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 370 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lazuli/gate_nand2.sym} 300 150 0 0 {name=BOTH drive="[lazuli::size logic_nand2 drive]"}
C {lab_pin.sym} 240 140 0 0 {name=l25 sig_type=std_logic lab=UP}
C {lab_pin.sym} 240 160 0 0 {name=l26 sig_type=std_logic lab=DN}
C {lab_pin.sym} 360 150 0 1 {name=l27 sig_type=std_logic lab=BOTHB}
C {lab_pin.sym} 290 110 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 290 190 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lazuli/gate_nand2.sym} 300 400 0 0 {name=ARMED drive="[lazuli::size logic_nand2 drive]"}
C {lab_pin.sym} 240 390 0 0 {name=l30 sig_type=std_logic lab=EN}
C {lab_pin.sym} 240 410 0 0 {name=l31 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 360 400 0 1 {name=l32 sig_type=std_logic lab=ARMEDB}
C {lab_pin.sym} 290 360 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 290 440 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 500 400 0 0 {name=ARMEDI drive="[lazuli::size logic_inv drive]"}
C {lab_pin.sym} 440 400 0 0 {name=l35 sig_type=std_logic lab=ARMEDB}
C {lab_pin.sym} 560 400 0 1 {name=l36 sig_type=std_logic lab=ARMED}
C {lab_pin.sym} 500 360 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 440 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lazuli/gate_nand2.sym} 500 150 0 0 {name=CLEAR drive="[lazuli::size logic_nand2 drive]"}
C {lab_pin.sym} 440 140 0 0 {name=l39 sig_type=std_logic lab=BOTHB}
C {lab_pin.sym} 440 160 0 0 {name=l40 sig_type=std_logic lab=ARMED}
C {lab_pin.sym} 560 150 0 1 {name=l41 sig_type=std_logic lab=CLEAR}
C {lab_pin.sym} 490 110 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 490 190 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 700 150 0 0 {name=WIDTH1 drive="[lazuli::size logic_inv drive]"}
C {lab_pin.sym} 640 150 0 0 {name=l44 sig_type=std_logic lab=CLEAR}
C {lab_pin.sym} 760 150 0 1 {name=l45 sig_type=std_logic lab=CLEARB}
C {lab_pin.sym} 700 110 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 190 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 900 150 0 0 {name=WIDTH2 drive="[lazuli::size logic_inv drive]"}
C {lab_pin.sym} 840 150 0 0 {name=l48 sig_type=std_logic lab=CLEARB}
C {lab_pin.sym} 960 150 0 1 {name=l49 sig_type=std_logic lab=RST}
C {lab_pin.sym} 900 110 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 190 0 0 {name=l51 sig_type=std_logic lab=VSS}
