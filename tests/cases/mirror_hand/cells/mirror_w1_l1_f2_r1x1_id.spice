* mirror_w1_l1_f2_r1x1_id
.subckt mirror_w1_l1_f2_r1x1_id D0 D1 G VDD
XM0 D0 G VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=2
XM1 D1 G VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=2
XDL VDD VDD VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
XDR VDD VDD VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
.ends mirror_w1_l1_f2_r1x1_id
