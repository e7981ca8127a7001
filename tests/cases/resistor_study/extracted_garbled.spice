* extracted row of four bodies, written for the study's tests
.subckt row A1 A2 B1 B2 SUB
X0 A1 A2 SUB rsil l=10u w=0.5u postsim=1
X1 B1 B2 SUB rsil l=10u w=0.5u postsim=1
C0 SUB net_0_0_35 1e-15
C1 net_0_0_35 net_1_0_35 2e-15
C2 net_1_0_35 net_2_0_35 3e-15
C3 net_2_0_35 net_3_0_35 4e-1x
C4 A1 SUB 5e-16
Rfloat0 net_0_0_35 0 1e15
Rfloat1 net_1_0_35 0 1e15
Rfloat2 net_2_0_35 0 1e15
Rfloat3 net_3_0_35 0 1e15
.ends row
