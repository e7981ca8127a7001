v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
symbols_bad.sch  sizes that their generators refuse
----------------------------------------------------------------------} -100 -400 0 0 0.3 0.3 {}
C {lazuli/respair.sym} 0 0 0 0 {name=R1 type=rppd r=10000 w=0.5 nseg=3 pattern=centroid guard=1}
C {lab_pin.sym} -60 -30 0 0 {name=l1 sig_type=std_logic lab=A1_odd}
C {lab_pin.sym} -60 30 0 0 {name=l2 sig_type=std_logic lab=A2_odd}
C {lab_pin.sym} 60 -30 0 1 {name=l3 sig_type=std_logic lab=B1_odd}
C {lab_pin.sym} 60 30 0 1 {name=l4 sig_type=std_logic lab=B2_odd}
C {lab_pin.sym} 0 70 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lazuli/cappair.sym} 400 0 0 0 {name=C1 c=300 array=4 dummies=0 guard=1}
C {lab_pin.sym} 340 -30 0 0 {name=l6 sig_type=std_logic lab=A1_small}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=A2_small}
C {lab_pin.sym} 460 -30 0 1 {name=l8 sig_type=std_logic lab=B1_small}
C {lab_pin.sym} 460 30 0 1 {name=l9 sig_type=std_logic lab=B2_small}
C {lab_pin.sym} 400 70 0 0 {name=l10 sig_type=std_logic lab=VSS}
