* nokit_pair, a two-column pair written for the attach test
.subckt nokit_pair A1 A2 B1 B2 SUB
X0 net_1_0_top net_1_0_bottom SUB__a rsil l=10u w=0.5u postsim=1
X1 net_2_0_top net_2_0_bottom SUB__b rsil l=10u w=0.5u postsim=1
X2 SUB__c SUB__d SUB__e rsil l=10u w=0.5u postsim=1
X3 SUB__f SUB__g SUB__h rsil l=10u w=0.5u postsim=1
Rw0 A1 net_1_0_bottom 25
Rw1 net_1_0_top A2 25
Rw2 B1 net_2_0_top 25
Rw3 net_2_0_bottom B2 25
Rw4 SUB__a SUB 10
Rw5 SUB__b SUB 10
Cw0 net_0_0_35 net_1_0_35 4e-15
Cw1 net_1_0_35 net_2_0_35 6e-15
Cw2 net_2_0_35 net_3_0_35 4e-15
Cw3 net_1_0_35 SUB 5e-15
Cw4 net_1_0_35 A1 2e-17
Cw5 A2 B1 1e-15
Rfloat0 net_0_0_35 0 1e15
Rfloat1 net_1_0_35 0 1e15
Rfloat2 net_2_0_35 0 1e15
Rfloat3 net_3_0_35 0 1e15
.ends nokit_pair
