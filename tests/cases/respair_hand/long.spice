* respair_rsil_1k006_w2p11_n6_id replaced by two segments of 4000 um, so
* that the port straps are 0.09 % of the whole
* written by lazuli respair type rsil r 26300.0 w 2.11 nseg 2 pattern interdigitated guard 1
.subckt respair_rsil_1k006_w2p11_n6_id A1 A2 B1 B2 SUB
XA1 A1 A_1 SUB rsil w=2.11u l=4000u m=1 b=0
XA2 A_1 A2 SUB rsil w=2.11u l=4000u m=1 b=0
.ends
