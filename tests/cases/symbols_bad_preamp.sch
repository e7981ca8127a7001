v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
symbols_bad_preamp.sch  preamps that cannot be netlisted
----------------------------------------------------------------------} -100 -400 0 0 0.3 0.3 {}
T {P1 has an odd count of fingers. P2 has no enable and its EN pin wired. P3 is a latch with its INP pin wired.} -100 -300 0 0 0.2 0.2 {}
C {lazuli/preamp.sym} 0 0 0 0 {name=P1 wn=1 wp=2 l=0.5 fingers=3 enable=0 cross=0}
C {lab_pin.sym} -60 -30 0 0 {name=l1 sig_type=std_logic lab=INP_odd}
C {lab_pin.sym} -60 30 0 0 {name=l2 sig_type=std_logic lab=INN_odd}
C {lab_pin.sym} 60 30 0 1 {name=l3 sig_type=std_logic lab=OUTP_odd}
C {lab_pin.sym} 60 -30 0 1 {name=l4 sig_type=std_logic lab=OUTN_odd}
C {lab_pin.sym} 20 -90 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 90 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lazuli/preamp.sym} 400 0 0 0 {name=P2 wn=1 wp=2 l=0.5 fingers=2 enable=0 cross=0}
C {lab_pin.sym} 340 -30 0 0 {name=l7 sig_type=std_logic lab=INP_wired}
C {lab_pin.sym} 340 30 0 0 {name=l8 sig_type=std_logic lab=INN_wired}
C {lab_pin.sym} 460 30 0 1 {name=l9 sig_type=std_logic lab=OUTP_wired}
C {lab_pin.sym} 460 -30 0 1 {name=l10 sig_type=std_logic lab=OUTN_wired}
C {lab_pin.sym} 380 90 0 0 {name=l11 sig_type=std_logic lab=EN_wired}
C {lab_pin.sym} 420 -90 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 90 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lazuli/preamp.sym} 800 0 0 0 {name=P3 wn=1 wp=2 l=0.13 fingers=2 enable=1 cross=1}
C {lab_pin.sym} 740 -30 0 0 {name=l14 sig_type=std_logic lab=INP_latch}
C {lab_pin.sym} 860 30 0 1 {name=l15 sig_type=std_logic lab=OUTP_latch}
C {lab_pin.sym} 860 -30 0 1 {name=l16 sig_type=std_logic lab=OUTN_latch}
C {lab_pin.sym} 780 90 0 0 {name=l17 sig_type=std_logic lab=EN_latch}
C {lab_pin.sym} 780 -90 0 0 {name=l18 sig_type=std_logic lab=ENB_latch}
C {lab_pin.sym} 820 -90 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 90 0 0 {name=l20 sig_type=std_logic lab=VSS}
