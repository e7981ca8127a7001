* preamp_wn1_wp2_l0p5_f2
* written by lazuli preamp wn 1.0 wp 2.0 l 0.5 fingers 2 enable 0 cross 0
.subckt preamp_wn1_wp2_l0p5_f2 INP INN OUTP OUTN VDD VSS
XMNA OUTN INP VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=2
XMNB OUTP INN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=2
XMPA OUTN INP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=2
XMPB OUTP INN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=2
.ends preamp_wn1_wp2_l0p5_f2
