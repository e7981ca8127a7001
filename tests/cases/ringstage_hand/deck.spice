** bench deck of two nine-stage rings for the hand-calculation cases
VSUP VDD 0 1.08
IMEDIUM VDD VS_MEDIUM 22u
XMEDIUM1 P9_MEDIUM N9_MEDIUM P1_MEDIUM N1_MEDIUM VS_MEDIUM VDD 0 ringstage_wn0p3_wp0p6_l1_f4_c2
XMEDIUM2 P1_MEDIUM N1_MEDIUM P2_MEDIUM N2_MEDIUM VS_MEDIUM VDD 0 ringstage_wn0p3_wp0p6_l1_f4_c2
XMEDIUM3 P2_MEDIUM N2_MEDIUM P3_MEDIUM N3_MEDIUM VS_MEDIUM VDD 0 ringstage_wn0p3_wp0p6_l1_f4_c2
XMEDIUM4 P3_MEDIUM N3_MEDIUM P4_MEDIUM N4_MEDIUM VS_MEDIUM VDD 0 ringstage_wn0p3_wp0p6_l1_f4_c2
XMEDIUM5 P4_MEDIUM N4_MEDIUM P5_MEDIUM N5_MEDIUM VS_MEDIUM VDD 0 ringstage_wn0p3_wp0p6_l1_f4_c2
XMEDIUM6 P5_MEDIUM N5_MEDIUM P6_MEDIUM N6_MEDIUM VS_MEDIUM VDD 0 ringstage_wn0p3_wp0p6_l1_f4_c2
XMEDIUM7 P6_MEDIUM N6_MEDIUM P7_MEDIUM N7_MEDIUM VS_MEDIUM VDD 0 ringstage_wn0p3_wp0p6_l1_f4_c2
XMEDIUM8 P7_MEDIUM N7_MEDIUM P8_MEDIUM N8_MEDIUM VS_MEDIUM VDD 0 ringstage_wn0p3_wp0p6_l1_f4_c2
XMEDIUM9 P8_MEDIUM N8_MEDIUM P9_MEDIUM N9_MEDIUM VS_MEDIUM VDD 0 ringstage_wn0p3_wp0p6_l1_f4_c2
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
