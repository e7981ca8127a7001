** bench deck of three preamps for the hand-calculation cases
VSUP VDD 0 1.2
VCMSMALL CMSMALL 0 0.6
.end
