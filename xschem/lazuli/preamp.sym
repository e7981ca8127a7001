v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="tcleval(X@name [lazuli::preamp::pins [list @pinlist ] @enable @cross ] [lazuli::preamp::name [lazuli::preamp::check [list wn @wn wp @wp l @l fingers @fingers enable @enable cross @cross ]]] )"
template="name=X1
wn=1
wp=2
l=0.5
fingers=2
enable=0
cross=0"}
V {}
S {}
E {}
L 4 -40 -70 40 -70 {}
L 4 40 -70 40 70 {}
L 4 40 70 -40 70 {}
L 4 -40 70 -40 -70 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 30 -40 30 {}
L 4 40 -30 60 -30 {}
L 4 40 30 60 30 {}
L 4 -20 -90 -20 -70 {}
L 4 20 -90 20 -70 {}
L 4 -20 70 -20 90 {}
L 4 20 70 20 90 {}
L 4 -15 -45 -15 -15 {}
L 4 -15 -45 10 -30 {}
L 4 -15 -15 10 -30 {}
L 4 -15 15 -15 45 {}
L 4 -15 15 10 30 {}
L 4 -15 45 10 30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=INP dir=inout}
B 5 -62.5 27.5 -57.5 32.5 {name=INN dir=inout}
B 5 57.5 27.5 62.5 32.5 {name=OUTP dir=inout}
B 5 57.5 -32.5 62.5 -27.5 {name=OUTN dir=inout}
B 5 -22.5 87.5 -17.5 92.5 {name=EN dir=inout}
B 5 -22.5 -92.5 -17.5 -87.5 {name=ENB dir=inout}
B 5 17.5 -92.5 22.5 -87.5 {name=VDD dir=inout}
B 5 17.5 87.5 22.5 92.5 {name=VSS dir=inout}
T {INP} -37.5 -42.5 0 0 0.15 0.15 {}
T {INN} -37.5 17.5 0 0 0.15 0.15 {}
T {OUTN} 37.5 -42.5 0 1 0.15 0.15 {}
T {OUTP} 37.5 17.5 0 1 0.15 0.15 {}
T {ENB} -27.5 -67.5 0 0 0.15 0.15 {}
T {VDD} 12.5 -67.5 0 0 0.15 0.15 {}
T {EN} -27.5 57.5 0 0 0.15 0.15 {}
T {VSS} 12.5 57.5 0 0 0.15 0.15 {}
T {@name} 50 -110 0 0 0.2 0.2 {}
T {wn=@wn wp=@wp l=@l} 50 -95 0 0 0.2 0.2 {layer=13}
T {fingers=@fingers enable=@enable cross=@cross} 50 -80 0 0 0.2 0.2 {layer=13}
T {Every @token in the format is followed by a space, because xschem
reads a following ] or \} as part of the token name. A latch (cross=1)
has no INP and INN, and a cell without enable has no EN and ENB. Those
pins must stay unconnected, and they are left out of the netlist.} -60 -190 0 0 0.15 0.15 {hide=instance}
T {----------------------------------------------------------------------
preamp.sym  symbol of the inverter-pair preamplifier and latch
----------------------------------------------------------------------} -60 -240 0 0 0.2 0.2 {hide=instance}
