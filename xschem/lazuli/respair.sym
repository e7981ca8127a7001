v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="tcleval(X@name @pinlist [lazuli::respair::name [lazuli::respair::check [list type @type r @r w @w nseg @nseg pattern @pattern run @run guard @guard ]]] )"
template="name=R1
type=rppd
r=10000
w=0.5
nseg=2
pattern=centroid
run=1
guard=1"}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 -60 -30 -20 -30 {}
L 4 -60 30 -20 30 {}
L 4 20 -30 60 -30 {}
L 4 20 30 60 30 {}
L 4 0 50 0 70 {}
P 4 9 -20 -30 -20 -20 -25 -15 -15 -5 -25 5 -15 15 -25 20 -20 20 -20 30 {}
P 4 9 20 -30 20 -20 15 -15 25 -5 15 5 25 15 15 20 20 20 20 30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=A1 dir=inout}
B 5 -62.5 27.5 -57.5 32.5 {name=A2 dir=inout}
B 5 57.5 -32.5 62.5 -27.5 {name=B1 dir=inout}
B 5 57.5 27.5 62.5 32.5 {name=B2 dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=SUB dir=inout}
T {A1} -57.5 -45 0 0 0.15 0.15 {}
T {A2} -57.5 15 0 0 0.15 0.15 {}
T {B1} 57.5 -45 0 1 0.15 0.15 {}
T {B2} 57.5 15 0 1 0.15 0.15 {}
T {SUB} 5 55 0 0 0.15 0.15 {}
T {@name} -40 -110 0 0 0.2 0.2 {}
T {@type @r} -40 -95 0 0 0.2 0.2 {layer=13}
T {w=@w nseg=@nseg} -40 -80 0 0 0.2 0.2 {layer=13}
T {@pattern run=@run guard=@guard} -40 -65 0 0 0.2 0.2 {layer=13}
T {Every @token in the format is followed by a space, because xschem
reads a following ] or \} as part of the token name.} -60 -160 0 0 0.15 0.15 {hide=instance}
T {----------------------------------------------------------------------
respair.sym  symbol of the matched poly-resistor pair
----------------------------------------------------------------------} -60 -200 0 0 0.2 0.2 {hide=instance}
