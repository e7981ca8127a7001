v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 4 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=COMP dir=in}
T {COMP} -65 -37.5 0 0 0.15 0.15 {}
L 4 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=QD dir=in}
T {QD} -65 -17.5 0 0 0.15 0.15 {}
L 4 -90 10 -70 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=ARM dir=in}
T {ARM} -65 2.5 0 0 0.15 0.15 {}
L 4 -90 30 -70 30 {}
B 5 -92.5 27.5 -87.5 32.5 {name=EN dir=in}
T {EN} -65 22.5 0 0 0.15 0.15 {}
L 4 70 -30 90 -30 {}
B 5 87.5 -32.5 92.5 -27.5 {name=UP dir=out}
T {UP} 65 -37.5 0 1 0.15 0.15 {}
L 4 70 -10 90 -10 {}
B 5 87.5 -12.5 92.5 -7.5 {name=UPB dir=out}
T {UPB} 65 -17.5 0 1 0.15 0.15 {}
L 4 70 10 90 10 {}
B 5 87.5 7.5 92.5 12.5 {name=DN dir=out}
T {DN} 65 2.5 0 1 0.15 0.15 {}
L 4 70 30 90 30 {}
B 5 87.5 27.5 92.5 32.5 {name=DNB dir=out}
T {DNB} 65 22.5 0 1 0.15 0.15 {}
L 4 -40 -80 -40 -60 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VDD dir=inout}
T {VDD} -35 -55 0 0 0.15 0.15 {}
L 4 -40 60 -40 80 {}
B 5 -42.5 77.5 -37.5 82.5 {name=VSS dir=inout}
T {VSS} -35 43 0 0 0.15 0.15 {}
T {@name} -70 -105 0 0 0.2 0.2 {}
T {@symname} -70 85 0 0 0.2 0.2 {}
T {----------------------------------------------------------------------
tsense_pfd.sym  symbol of the phase-frequency detector
----------------------------------------------------------------------} -70 -180 0 0 0.2 0.2 {hide=instance}
