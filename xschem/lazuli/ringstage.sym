v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="tcleval(X@name @pinlist [lazuli::ringstage::name [lazuli::ringstage::check [list wn @wn wp @wp l @l wc @wc lc @lc fingers @fingers coupling @coupling ]]] )"
template="name=S1
wn=0.15
wp=0.3
l=1
wc=0.15
lc=4
fingers=8
coupling=2"}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 -20 -70 -20 -50 {}
L 4 20 -70 20 -50 {}
L 4 0 50 0 70 {}
L 4 -25 -30 -25 30 {}
L 4 -25 -30 15 0 {}
L 4 -25 30 15 0 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=INP dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=INN dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=OUTP dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=OUTN dir=inout}
B 5 -22.5 -72.5 -17.5 -67.5 {name=VS dir=inout}
B 5 17.5 -72.5 22.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {INP} -57.5 -35 0 0 0.15 0.15 {}
T {INN} -57.5 5 0 0 0.15 0.15 {}
T {OUTP} 57.5 -35 0 1 0.15 0.15 {}
T {OUTN} 57.5 5 0 1 0.15 0.15 {}
T {VS} -15 -65 0 0 0.15 0.15 {}
T {VDD} 25 -65 0 0 0.15 0.15 {}
T {VSS} 5 55 0 0 0.15 0.15 {}
T {@name} -40 -125 0 0 0.2 0.2 {}
T {wn=@wn wp=@wp l=@l} -40 -110 0 0 0.2 0.2 {layer=13}
T {wc=@wc lc=@lc fingers=@fingers coupling=@coupling} -40 -95 0 0 0.2 0.2 {layer=13}
T {Every @token in the format is followed by a space, because xschem
reads a following ] or \} as part of the token name.} -60 -175 0 0 0.15 0.15 {hide=instance}
T {----------------------------------------------------------------------
ringstage.sym  symbol of the current-starved ring stage
----------------------------------------------------------------------} -60 -215 0 0 0.2 0.2 {hide=instance}
