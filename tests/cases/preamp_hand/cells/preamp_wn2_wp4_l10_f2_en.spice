* preamp_wn2_wp4_l10_f2_en
* written by lazuli preamp wn 2.0 wp 4.0 l 10.0 fingers 2 enable 1 cross 0
.subckt preamp_wn2_wp4_l10_f2_en INP INN OUTP OUTN EN ENB VDD VSS
XMNA OUTN INP SN VSS sg13_lv_nmos w=2u l=10u ng=1 m=2
XMNB OUTP INN SN VSS sg13_lv_nmos w=2u l=10u ng=1 m=2
XMPA OUTN INP SP VDD sg13_lv_pmos w=4u l=10u ng=1 m=2
XMPB OUTP INN SP VDD sg13_lv_pmos w=4u l=10u ng=1 m=2
XMNE SN EN VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=2
XMPE SP ENB VDD VDD sg13_lv_pmos w=4u l=10u ng=1 m=2
.ends preamp_wn2_wp4_l10_f2_en
