* guardring_ptap_2x2_w0p5_p0p5 with a port the ring lacks
.subckt guardring_ptap_2x2_w0p5_p0p5 VSS VDD
.ends guardring_ptap_2x2_w0p5_p0p5
