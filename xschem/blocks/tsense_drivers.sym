v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=P dir=in}
T {P} -65 -27.5 0 0 0.15 0.15 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=PB dir=in}
T {PB} -65 -7.5 0 0 0.15 0.15 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=Q dir=in}
T {Q} -65 12.5 0 0 0.15 0.15 {}
L 4 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=DP dir=out}
T {DP} 65 -27.5 0 1 0.15 0.15 {}
L 4 70 0 90 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=DPB dir=out}
T {DPB} 65 -7.5 0 1 0.15 0.15 {}
L 4 70 20 90 20 {}
B 5 87.5 17.5 92.5 22.5 {name=QD dir=out}
T {QD} 65 12.5 0 1 0.15 0.15 {}
L 4 -40 -70 -40 -50 {}
B 5 -42.5 -72.5 -37.5 -67.5 {name=VDD dir=inout}
T {VDD} -35 -45 0 0 0.15 0.15 {}
L 4 -40 50 -40 70 {}
B 5 -42.5 67.5 -37.5 72.5 {name=VSS dir=inout}
T {VSS} -35 33 0 0 0.15 0.15 {}
T {@name} -70 -95 0 0 0.2 0.2 {}
T {@symname} -70 75 0 0 0.2 0.2 {}
T {----------------------------------------------------------------------
tsense_drivers.sym  symbol of the filter drivers
----------------------------------------------------------------------} -70 -170 0 0 0.2 0.2 {hide=instance}
