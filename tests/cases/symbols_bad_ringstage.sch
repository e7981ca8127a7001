v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
symbols_bad_ringstage.sch  ring-stage sizes that the generator refuses
----------------------------------------------------------------------} -100 -400 0 0 0.3 0.3 {}
C {lazuli/ringstage.sym} 0 0 0 0 {name=S1 wn=0.15 wp=0.3 l=1 wc=0.15 lc=4 fingers=8 coupling=3}
C {lab_pin.sym} -60 -20 0 0 {name=l1 sig_type=std_logic lab=INP_odd}
C {lab_pin.sym} -60 20 0 0 {name=l2 sig_type=std_logic lab=INN_odd}
C {lab_pin.sym} 60 -20 0 1 {name=l3 sig_type=std_logic lab=OUTP_odd}
C {lab_pin.sym} 60 20 0 1 {name=l4 sig_type=std_logic lab=OUTN_odd}
C {lab_pin.sym} -20 -70 0 0 {name=l5 sig_type=std_logic lab=VS_odd}
C {lab_pin.sym} 20 -70 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 70 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lazuli/ringstage.sym} 400 0 0 0 {name=S2 wn=0.15 wp=0.3 l=0.12 wc=0.15 lc=4 fingers=8 coupling=2}
C {lab_pin.sym} 340 -20 0 0 {name=l8 sig_type=std_logic lab=INP_short}
C {lab_pin.sym} 340 20 0 0 {name=l9 sig_type=std_logic lab=INN_short}
C {lab_pin.sym} 460 -20 0 1 {name=l10 sig_type=std_logic lab=OUTP_short}
C {lab_pin.sym} 460 20 0 1 {name=l11 sig_type=std_logic lab=OUTN_short}
C {lab_pin.sym} 380 -70 0 0 {name=l12 sig_type=std_logic lab=VS_short}
C {lab_pin.sym} 420 -70 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 70 0 0 {name=l14 sig_type=std_logic lab=VSS}
