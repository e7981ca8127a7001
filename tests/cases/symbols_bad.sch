v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
symbols_bad.sch  centroid resistor pair with an odd nseg
----------------------------------------------------------------------} -100 -400 0 0 0.3 0.3 {}
C {lazuli/respair.sym} 0 0 0 0 {name=R1 type=rppd r=10000 w=0.5 nseg=3 pattern=centroid guard=1}
C {lab_pin.sym} -60 -30 0 0 {name=l1 sig_type=std_logic lab=A1_odd}
C {lab_pin.sym} -60 30 0 0 {name=l2 sig_type=std_logic lab=A2_odd}
C {lab_pin.sym} 60 -30 0 1 {name=l3 sig_type=std_logic lab=B1_odd}
C {lab_pin.sym} 60 30 0 1 {name=l4 sig_type=std_logic lab=B2_odd}
C {lab_pin.sym} 0 70 0 0 {name=l5 sig_type=std_logic lab=VSS}
