** bench deck of three preamps for the hand-calculation cases
VSUP VDD 0 1.2
XSMALL INPSMALL INNSMALL OUTPSMALL OUTNSMALL VDD 0 preamp_wn1_wp2_l0p5_f2
XCUT INPCUT INNCUT OUTPCUT OUTNCUT VDD 0 preamp_wn1_wp2_l0p5_f4
.end
