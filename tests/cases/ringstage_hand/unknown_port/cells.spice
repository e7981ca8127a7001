* ringstage_wn0p3_wp0p6_l1_f4_c2, extracted by Magic
.subckt ringstage_wn0p3_wp0p6_l1_f4_c2 INP INN OUTP OUTN VS VDD VSS
X0 OUTP INP VS VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=1u pre_layout=0
X1 OUTP INP VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X2 OUTP VSS INN VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=1u pre_layout=0
X3 OUTN VSS INP VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=1u pre_layout=0
X4 OUTN INN VS VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=1u pre_layout=0
X5 OUTP INP VS VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=1u pre_layout=0
X6 OUTP VSS INN VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=1u pre_layout=0
X7 OUTN INN VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X8 OUTN VDD INP VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X9 OUTP INP VS VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=1u pre_layout=0
X10 OUTN INN VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X11 OUTN INN VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X12 OUTP VDD INN VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X13 OUTP VDD INN VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X14 OUTN INN VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X15 OUTP INP VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X16 OUTP INP VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X17 OUTN VDD INP VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X18 OUTP INP VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X19 OUTP INP VS VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=1u pre_layout=0
X20 OUTN INN VS VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=1u pre_layout=0
X21 OUTN VSS INP VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=1u pre_layout=0
X22 OUTN INN VS VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=1u pre_layout=0
X23 OUTN INN VS VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=1u pre_layout=0
Cw0 INN INP 1.1815e-14
Cw1 INN OUTN 6.2428e-16
Cw2 INN OUTP 6.4753e-16
Cw3 INN VDD 4.23168e-15
Cw4 INN VS 2.9434e-16
Cw5 INN VSS 5.33503e-15
Cw6 INP OUTN 6.59543e-15
Cw7 INP OUTP 7.5264e-16
Cw8 INP VDD 3.05347e-15
Cw9 INP VS 2.5787e-16
Cw10 INP VSS 3.26749e-15
Cw11 OUTN OUTP 7.89567e-15
Cw12 OUTN VDD 6.73e-16
Cw13 OUTN VS 6.5351e-16
Cw14 OUTN VSS 1.24779e-15
Cw15 OUTP VDD 6.0504e-16
Cw16 OUTP OUTX 4.08407e-15
Cw17 OUTP VSS 2.90873e-15
Cw18 VDD VS 5.1608e-16
Cw19 VDD VSS 3.47854e-15
Cw20 VS VSS 6.8925e-16
.ends ringstage_wn0p3_wp0p6_l1_f4_c2
