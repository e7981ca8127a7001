v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
tsense_divider.sch  quadrature divider and chop clock
----------------------------------------------------------------------} -900 -600 0 0 0.3 0.3 {}
T {CK4 runs at four times the filter frequency. P, PB and Q leave three
flip-flops on the same edge of CK4, and each drives only its driver
chain and one tap inverter, so that the three edges carry equal delay.
The counter and the window logic run from the taps. P and Q form a
Johnson counter a quarter period apart, and PB takes Q to stay the
complement of P. The arming window W samples P and not Q on the
falling edge of CK4, so it is high from T/8 to 3T/8. CHOP toggles on
every falling edge of Q, at 3T/4, where the filter crosses zero in
the half period that the comparator ignores, so that the chopper
moves almost no charge between C1 and C2. PN, the tap of P, powers
the comparator. EN low resets every flip-flop.} -900 -500 0 0 0.25 0.25 {}
C {ipin.sym} -800 -300 0 0 {name=p1 lab=CK4}
C {ipin.sym} -800 -260 0 0 {name=p2 lab=EN}
C {opin.sym} -800 -220 0 0 {name=p3 lab=P}
C {opin.sym} -800 -180 0 0 {name=p4 lab=PB}
C {opin.sym} -800 -140 0 0 {name=p5 lab=Q}
C {opin.sym} -800 -100 0 0 {name=p6 lab=PN}
C {opin.sym} -800 -60 0 0 {name=p7 lab=W}
C {opin.sym} -800 -20 0 0 {name=p8 lab=CHOP}
C {opin.sym} -800 20 0 0 {name=p9 lab=CHOPB}
C {iopin.sym} -800 60 0 0 {name=p10 lab=VDD}
C {iopin.sym} -800 100 0 0 {name=p11 lab=VSS}
C {lazuli/gate_inv.sym} 0 -600 0 0 {name=ENABLE drive="[lazuli::size logic_inv drive]"}
C {lab_pin.sym} -60 -600 0 0 {name=l12 sig_type=std_logic lab=EN}
C {lab_pin.sym} 60 -600 0 1 {name=l13 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 0 -640 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -560 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lazuli/gate_dff.sym} 0 0 0 0 {name=PHASEP drive="[lazuli::size logic_dff drive]"}
C {lab_pin.sym} -60 -30 0 0 {name=l16 sig_type=std_logic lab=QI}
C {lab_pin.sym} -60 0 0 0 {name=l17 sig_type=std_logic lab=CK4}
C {lab_pin.sym} -60 30 0 0 {name=l18 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 60 -30 0 1 {name=l19 sig_type=std_logic lab=P}
C {lab_pin.sym} 60 30 0 1 {name=l20 sig_type=std_logic lab=PQN}
C {lab_pin.sym} 0 -70 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 70 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lazuli/gate_dff.sym} 300 0 0 0 {name=PHASEQ drive="[lazuli::size logic_dff drive]"}
C {lab_pin.sym} 240 -30 0 0 {name=l23 sig_type=std_logic lab=PBI}
C {lab_pin.sym} 240 0 0 0 {name=l24 sig_type=std_logic lab=CK4}
C {lab_pin.sym} 240 30 0 0 {name=l25 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 360 -30 0 1 {name=l26 sig_type=std_logic lab=Q}
C {lab_pin.sym} 360 30 0 1 {name=l27 sig_type=std_logic lab=QQN}
C {lab_pin.sym} 300 -70 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 70 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lazuli/gate_dff.sym} 0 -300 0 0 {name=PHASEPB drive="[lazuli::size logic_dff drive]"}
C {lab_pin.sym} -60 -330 0 0 {name=l30 sig_type=std_logic lab=QII}
C {lab_pin.sym} -60 -300 0 0 {name=l31 sig_type=std_logic lab=CK4}
C {lab_pin.sym} -60 -270 0 0 {name=l32 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 60 -330 0 1 {name=l33 sig_type=std_logic lab=PB}
C {lab_pin.sym} 60 -270 0 1 {name=l34 sig_type=std_logic lab=PBQN}
C {lab_pin.sym} 0 -370 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -230 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 600 -300 0 0 {name=TAPP drive="[lazuli::size logic_inv drive]"}
C {lab_pin.sym} 540 -300 0 0 {name=l37 sig_type=std_logic lab=P}
C {lab_pin.sym} 660 -300 0 1 {name=l38 sig_type=std_logic lab=PN}
C {lab_pin.sym} 600 -340 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -260 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 600 -150 0 0 {name=TAPPB drive="[lazuli::size logic_inv drive]"}
C {lab_pin.sym} 540 -150 0 0 {name=l41 sig_type=std_logic lab=PB}
C {lab_pin.sym} 660 -150 0 1 {name=l42 sig_type=std_logic lab=PBI}
C {lab_pin.sym} 600 -190 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -110 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 600 0 0 0 {name=TAPQ drive="[lazuli::size logic_inv drive]"}
C {lab_pin.sym} 540 0 0 0 {name=l45 sig_type=std_logic lab=Q}
C {lab_pin.sym} 660 0 0 1 {name=l46 sig_type=std_logic lab=QI}
C {lab_pin.sym} 600 -40 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 40 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 800 0 0 0 {name=QAGAIN drive="[lazuli::size logic_inv drive]"}
C {lab_pin.sym} 740 0 0 0 {name=l49 sig_type=std_logic lab=QI}
C {lab_pin.sym} 860 0 0 1 {name=l50 sig_type=std_logic lab=QII}
C {lab_pin.sym} 800 -40 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 40 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 0 300 0 0 {name=CLOCKB drive="[lazuli::size logic_inv drive]"}
C {lab_pin.sym} -60 300 0 0 {name=l53 sig_type=std_logic lab=CK4}
C {lab_pin.sym} 60 300 0 1 {name=l54 sig_type=std_logic lab=CK4B}
C {lab_pin.sym} 0 260 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 340 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lazuli/gate_nand2.sym} 300 300 0 0 {name=ARMB drive="[lazuli::size logic_nand2 drive]"}
C {lab_pin.sym} 240 290 0 0 {name=l57 sig_type=std_logic lab=PBI}
C {lab_pin.sym} 240 310 0 0 {name=l58 sig_type=std_logic lab=QI}
C {lab_pin.sym} 360 300 0 1 {name=l59 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 290 260 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 290 340 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lazuli/gate_inv.sym} 450 300 0 0 {name=ARM drive="[lazuli::size logic_inv drive]"}
C {lab_pin.sym} 390 300 0 0 {name=l62 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 510 300 0 1 {name=l63 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 450 260 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 450 340 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lazuli/gate_dff.sym} 600 300 0 0 {name=WINDOW drive="[lazuli::size logic_dff drive]"}
C {lab_pin.sym} 540 270 0 0 {name=l66 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 540 300 0 0 {name=l67 sig_type=std_logic lab=CK4B}
C {lab_pin.sym} 540 330 0 0 {name=l68 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 660 270 0 1 {name=l69 sig_type=std_logic lab=W}
C {lab_pin.sym} 660 330 0 1 {name=l70 sig_type=std_logic lab=WB}
C {lab_pin.sym} 600 230 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 370 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lazuli/gate_dff.sym} 900 300 0 0 {name=TOGGLE drive="[lazuli::size logic_dff drive]"}
C {lab_pin.sym} 840 270 0 0 {name=l73 sig_type=std_logic lab=CHOPB}
C {lab_pin.sym} 840 300 0 0 {name=l74 sig_type=std_logic lab=QI}
C {lab_pin.sym} 840 330 0 0 {name=l75 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 960 270 0 1 {name=l76 sig_type=std_logic lab=CHOP}
C {lab_pin.sym} 960 330 0 1 {name=l77 sig_type=std_logic lab=CHOPB}
C {lab_pin.sym} 900 230 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 370 0 0 {name=l79 sig_type=std_logic lab=VSS}
