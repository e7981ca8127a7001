v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"}
V {}
S {}
E {}
L 4 -70 -90 70 -90 {}
L 4 70 -90 70 90 {}
L 4 70 90 -70 90 {}
L 4 -70 90 -70 -90 {}
L 4 -90 -60 -70 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=CK4 dir=in}
T {CK4} -65 -67.5 0 0 0.15 0.15 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=EN dir=in}
T {EN} -65 -47.5 0 0 0.15 0.15 {}
L 4 70 -60 90 -60 {}
B 5 87.5 -62.5 92.5 -57.5 {name=P dir=out}
T {P} 65 -67.5 0 1 0.15 0.15 {}
L 4 70 -40 90 -40 {}
B 5 87.5 -42.5 92.5 -37.5 {name=PB dir=out}
T {PB} 65 -47.5 0 1 0.15 0.15 {}
L 4 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=Q dir=out}
T {Q} 65 -27.5 0 1 0.15 0.15 {}
L 4 70 0 90 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=PN dir=out}
T {PN} 65 -7.5 0 1 0.15 0.15 {}
L 4 70 20 90 20 {}
B 5 87.5 17.5 92.5 22.5 {name=W dir=out}
T {W} 65 12.5 0 1 0.15 0.15 {}
L 4 70 40 90 40 {}
B 5 87.5 37.5 92.5 42.5 {name=CHOP dir=out}
T {CHOP} 65 32.5 0 1 0.15 0.15 {}
L 4 70 60 90 60 {}
B 5 87.5 57.5 92.5 62.5 {name=CHOPB dir=out}
T {CHOPB} 65 52.5 0 1 0.15 0.15 {}
L 4 -40 -110 -40 -90 {}
B 5 -42.5 -112.5 -37.5 -107.5 {name=VDD dir=inout}
T {VDD} -35 -85 0 0 0.15 0.15 {}
L 4 -40 90 -40 110 {}
B 5 -42.5 107.5 -37.5 112.5 {name=VSS dir=inout}
T {VSS} -35 73 0 0 0.15 0.15 {}
T {@name} -70 -135 0 0 0.2 0.2 {}
T {@symname} -70 115 0 0 0.2 0.2 {}
T {----------------------------------------------------------------------
tsense_divider.sym  symbol of the quadrature divider
----------------------------------------------------------------------} -70 -210 0 0 0.2 0.2 {hide=instance}
