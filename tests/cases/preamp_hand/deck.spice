** bench deck of three preamps for the hand-calculation cases
VSUP VDD 0 1.2
XSMALL INPSMALL INNSMALL OUTPSMALL OUTNSMALL VDD 0 preamp_wn1_wp2_l0p5_f2
VCMSMALL CMSMALL 0 0.6
VXSMALL INPSMALL CMSMALL 0
ESMALL INNSMALL CMSMALL INPSMALL CMSMALL -1
XCOMP INPCOMP INNCOMP OUTPCOMP OUTNCOMP VDD 0 VDD 0 preamp_wn2_wp4_l10_f2_en
VCMCOMP CMCOMP 0 0.6
VXCOMP INPCOMP CMCOMP 0
ECOMP INNCOMP CMCOMP INPCOMP CMCOMP -1
XLATCH PLATCH NLATCH VDD 0 VDD 0 preamp_wn1_wp2_l0p13_f2_en_latch
VFLATCH FLATCH 0 0.6
VPLATCH PLATCH FLATCH 0
VNLATCH NLATCH FLATCH 0
.end
