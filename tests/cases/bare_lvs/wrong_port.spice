* guardring_ptap_2x2_w0p5_p0p5 with another port name
.subckt guardring_ptap_2x2_w0p5_p0p5 GND
.ends guardring_ptap_2x2_w0p5_p0p5
