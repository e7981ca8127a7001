* guardring_ptap_2x2_w0p5_p0p5 with a device inside
.subckt guardring_ptap_2x2_w0p5_p0p5 VSS
XR1 VSS A VSS rsil w=0.5u l=2u m=1 b=0
.ends guardring_ptap_2x2_w0p5_p0p5
