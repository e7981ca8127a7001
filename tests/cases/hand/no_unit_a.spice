* cappair_500f_a2 with the A units left out
.subckt cappair_500f_a2 A1 A2 B1 B2 SUB
XB1 B1 B2 cap_cmim w=12.83u l=12.83u m=1
XB2 B1 B2 cap_cmim w=12.83u l=12.83u m=1
.ends cappair_500f_a2
