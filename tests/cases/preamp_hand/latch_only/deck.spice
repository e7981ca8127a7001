** bench deck of three preamps for the hand-calculation cases
VSUP VDD 0 1.2
XLATCH PLATCH NLATCH VDD 0 VDD 0 preamp_wn1_wp2_l0p13_f2_en_latch
VFLATCH FLATCH 0 0.6
VPLATCH PLATCH FLATCH 0
VNLATCH NLATCH FLATCH 0
.end
