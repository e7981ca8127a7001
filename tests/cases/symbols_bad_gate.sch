v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
symbols_bad_gate.sch  gates that cannot be netlisted
----------------------------------------------------------------------} -100 -400 0 0 0.3 0.3 {}
T {U1 is an inverter of drive 9, U2 a flip-flop of drive 0, U3 a NAND2 of drive x2.} -100 -300 0 0 0.2 0.2 {}
C {lazuli/gate_inv.sym} 0 0 0 0 {name=U1 drive=9}
C {lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=A_high}
C {lab_pin.sym} 60 0 0 1 {name=l2 sig_type=std_logic lab=Y_high}
C {lab_pin.sym} 0 -40 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 40 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lazuli/gate_dff.sym} 300 0 0 0 {name=U2 drive=0}
C {lab_pin.sym} 240 -30 0 0 {name=l5 sig_type=std_logic lab=D_low}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=CK_low}
C {lab_pin.sym} 240 30 0 0 {name=l7 sig_type=std_logic lab=R_low}
C {lab_pin.sym} 360 -30 0 1 {name=l8 sig_type=std_logic lab=Q_low}
C {lab_pin.sym} 360 30 0 1 {name=l9 sig_type=std_logic lab=QN_low}
C {lab_pin.sym} 300 -70 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 70 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lazuli/gate_nand2.sym} 600 0 0 0 {name=U3 drive=x2}
C {lab_pin.sym} 540 -10 0 0 {name=l12 sig_type=std_logic lab=A_garbled}
C {lab_pin.sym} 540 10 0 0 {name=l13 sig_type=std_logic lab=B_garbled}
C {lab_pin.sym} 660 0 0 1 {name=l14 sig_type=std_logic lab=Y_garbled}
C {lab_pin.sym} 590 -40 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 590 40 0 0 {name=l16 sig_type=std_logic lab=VSS}
