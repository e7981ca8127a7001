* mirror_w1_l0p5_f2_r1x2x2_cc
.subckt mirror_w1_l0p5_f2_r1x2x2_cc D0 D1 D2 G VDD
XM0 D0 G VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=2
XM1 D1 G VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=4
XM2 D2 G VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=4
XDL VDD VDD VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XDR VDD VDD VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
.ends mirror_w1_l0p5_f2_r1x2x2_cc
