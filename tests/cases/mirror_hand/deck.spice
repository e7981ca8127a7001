** bench deck of two mirrors for the hand-calculation cases
VSUP VDD 0 1.2
XPAIR GPAIR D1PAIR GPAIR VDD mirror_w1_l1_f2_r1x1_id
IREFPAIR GPAIR 0 4u
E1PAIR D1PAIR 0 GPAIR 0 1
XSPLIT GSPLIT D1SPLIT D2SPLIT GSPLIT VDD mirror_w1_l0p5_f2_r1x2x2_cc
IREFSPLIT GSPLIT 0 8u
E1SPLIT D1SPLIT 0 GSPLIT 0 1
E2SPLIT D2SPLIT 0 GSPLIT 0 1
.end
