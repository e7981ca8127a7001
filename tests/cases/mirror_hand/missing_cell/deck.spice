** bench deck of two mirrors for the hand-calculation cases
VSUP VDD 0 1.2
XCUT GCUT D1CUT GCUT VDD mirror_w1_l1_f2_r1x1_cc
IREFPAIR GPAIR 0 4u
E1PAIR D1PAIR 0 GPAIR 0 1
.end
