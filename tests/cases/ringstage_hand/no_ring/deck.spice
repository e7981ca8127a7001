** bench deck of two nine-stage rings for the hand-calculation cases
VSUP VDD 0 1.08
ICCO VDD VS_CCO 13u
XCCO1 P9_CCO N9_CCO P1_CCO N1_CCO VS_CCO VDD 0 ringstage_wn0p15_wp0p3_l1_f2_c2
XCCO2 P1_CCO N1_CCO P2_CCO N2_CCO VS_CCO VDD 0 ringstage_wn0p15_wp0p3_l1_f2_c2
XCCO3 P2_CCO N2_CCO P3_CCO N3_CCO VS_CCO VDD 0 ringstage_wn0p15_wp0p3_l1_f2_c2
XCCO4 P3_CCO N3_CCO P4_CCO N4_CCO VS_CCO VDD 0 ringstage_wn0p15_wp0p3_l1_f2_c2
XCCO5 P4_CCO N4_CCO P5_CCO N5_CCO VS_CCO VDD 0 ringstage_wn0p15_wp0p3_l1_f2_c2
XCCO6 P5_CCO N5_CCO P6_CCO N6_CCO VS_CCO VDD 0 ringstage_wn0p15_wp0p3_l1_f2_c2
XCCO7 P6_CCO N6_CCO P7_CCO N7_CCO VS_CCO VDD 0 ringstage_wn0p15_wp0p3_l1_f2_c2
XCCO8 P7_CCO N7_CCO P8_CCO N8_CCO VS_CCO VDD 0 ringstage_wn0p15_wp0p3_l1_f2_c2
XCCO9 P8_CCO N8_CCO P9_CCO N9_CCO VS_CCO VDD 0 ringstage_wn0p15_wp0p3_l1_f2_c2
.end
