v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"}
V {}
S {}
E {}
L 4 -70 -70 70 -70 {}
L 4 70 -70 70 70 {}
L 4 70 70 -70 70 {}
L 4 -70 70 -70 -70 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=CK4 dir=in}
T {CK4} -65 -47.5 0 0 0.15 0.15 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=EN dir=in}
T {EN} -65 -27.5 0 0 0.15 0.15 {}
L 4 70 -40 90 -40 {}
B 5 87.5 -42.5 92.5 -37.5 {name=UP dir=out}
T {UP} 65 -47.5 0 1 0.15 0.15 {}
L 4 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=UPB dir=out}
T {UPB} 65 -27.5 0 1 0.15 0.15 {}
L 4 70 0 90 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=DN dir=out}
T {DN} 65 -7.5 0 1 0.15 0.15 {}
L 4 70 20 90 20 {}
B 5 87.5 17.5 92.5 22.5 {name=DNB dir=out}
T {DNB} 65 12.5 0 1 0.15 0.15 {}
L 4 70 40 90 40 {}
B 5 87.5 37.5 92.5 42.5 {name=P dir=out}
T {P} 65 32.5 0 1 0.15 0.15 {}
L 4 -40 -90 -40 -70 {}
B 5 -42.5 -92.5 -37.5 -87.5 {name=VDD dir=inout}
T {VDD} -35 -65 0 0 0.15 0.15 {}
L 4 -40 70 -40 90 {}
B 5 -42.5 87.5 -37.5 92.5 {name=VSS dir=inout}
T {VSS} -35 53 0 0 0.15 0.15 {}
T {@name} -70 -115 0 0 0.2 0.2 {}
T {@symname} -70 95 0 0 0.2 0.2 {}
T {----------------------------------------------------------------------
tsense_front.sym  symbol of the sensor's front end
----------------------------------------------------------------------} -70 -190 0 0 0.2 0.2 {hide=instance}
