* guardring_ptap_2x2_w0p5_p0p5 without its subcircuit line
guardring_ptap_2x2_w0p5_p0p5 VSS
.ends
