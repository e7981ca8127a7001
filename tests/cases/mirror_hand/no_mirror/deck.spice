** bench deck of two mirrors for the hand-calculation cases
VSUP VDD 0 1.2
IREFPAIR GPAIR 0 4u
E1PAIR D1PAIR 0 GPAIR 0 1
IREFSPLIT GSPLIT 0 8u
E1SPLIT D1SPLIT 0 GSPLIT 0 1
E2SPLIT D2SPLIT 0 GSPLIT 0 1
.end
