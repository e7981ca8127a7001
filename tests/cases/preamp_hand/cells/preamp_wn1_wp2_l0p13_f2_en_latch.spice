* preamp_wn1_wp2_l0p13_f2_en_latch
* written by lazuli preamp wn 1.0 wp 2.0 l 0.13 fingers 2 enable 1 cross 1
.subckt preamp_wn1_wp2_l0p13_f2_en_latch OUTP OUTN EN ENB VDD VSS
XMNA OUTN OUTP SN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=2
XMNB OUTP OUTN SN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=2
XMPA OUTN OUTP SP VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=2
XMPB OUTP OUTN SP VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=2
XMNE SN EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=2
XMPE SP ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=2
.ends preamp_wn1_wp2_l0p13_f2_en_latch
