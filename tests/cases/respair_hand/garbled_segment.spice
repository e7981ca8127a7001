* respair_rsil_1k006_w2p11_n6_id with a segment whose length is garbled
* written by lazuli respair type rsil r 1006.0 w 2.11 nseg 2 pattern interdigitated guard 1
.subckt respair_rsil_1k006_w2p11_n6_id A1 A2 B1 B2 SUB
XA1 A1 A_1 SUB rsil w=2.11u l=43.49u m=1 b=0
XA2 A_1 A2 SUB rsil w=2.11u l=4x3.49u m=1 b=0
.ends
