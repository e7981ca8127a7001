v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
symbols_bad_mirror.sch  mirrors that cannot be netlisted
----------------------------------------------------------------------} -100 -400 0 0 0.3 0.3 {}
T {M1 is a centroid 1:1 row of two-finger units. M2 is a 1:1 mirror with its D2 pin wired.} -100 -300 0 0 0.2 0.2 {}
C {lazuli/mirror.sym} 0 0 0 0 {name=M1 w=1 l=1 fingers=2 ratio="1 1" pattern=centroid guard=1}
C {lab_pin.sym} -60 -50 0 0 {name=l1 sig_type=std_logic lab=D0_odd}
C {lab_pin.sym} -60 -30 0 0 {name=l2 sig_type=std_logic lab=D1_odd}
C {lab_pin.sym} 60 0 0 1 {name=l3 sig_type=std_logic lab=G_odd}
C {lab_pin.sym} 0 -90 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lazuli/mirror.sym} 400 0 0 0 {name=M2 w=1 l=1 fingers=4 ratio="1 1" pattern=centroid guard=1}
C {lab_pin.sym} 340 -50 0 0 {name=l5 sig_type=std_logic lab=D0_wired}
C {lab_pin.sym} 340 -30 0 0 {name=l6 sig_type=std_logic lab=D1_wired}
C {lab_pin.sym} 340 -10 0 0 {name=l7 sig_type=std_logic lab=D2_wired}
C {lab_pin.sym} 460 0 0 1 {name=l8 sig_type=std_logic lab=G_wired}
C {lab_pin.sym} 400 -90 0 0 {name=l9 sig_type=std_logic lab=VDD}
