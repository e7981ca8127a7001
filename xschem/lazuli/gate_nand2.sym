v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="tcleval(X@name @pinlist [lazuli::gate::name [lazuli::gate::check [list kind nand2 drive @drive ]]] [lazuli::views::multiplier @m ] )"
template="name=U1
drive=1
m=1"}
V {}
S {}
E {}
L 4 -60 -10 -30 -10 {}
L 4 -60 10 -30 10 {}
L 4 -30 -20 0 -20 {}
L 4 -30 20 0 20 {}
L 4 -30 -20 -30 20 {}
L 4 30 0 60 0 {}
L 4 -10 -40 -10 -20 {}
L 4 -10 20 -10 40 {}
A 4 0 0 20 270 180 {}
A 4 25 0 5 180 360 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=A dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=B dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=inout}
B 5 -12.5 -42.5 -7.5 -37.5 {name=VDD dir=inout}
B 5 -12.5 37.5 -7.5 42.5 {name=VSS dir=inout}
T {A} -57.5 -25 0 0 0.15 0.15 {}
T {B} -57.5 12.5 0 0 0.15 0.15 {}
T {Y} 57.5 -15 0 1 0.15 0.15 {}
T {VDD} -5 -40 0 0 0.15 0.15 {}
T {VSS} -5 30 0 0 0.15 0.15 {}
T {@name} -40 -90 0 0 0.2 0.2 {}
T {nand2 x@drive m=@m} -40 -75 0 0 0.2 0.2 {layer=13}
T {Every @token in the format is followed by a space, because xschem
reads a following ] or \} as part of the token name.} -60 -140 0 0 0.15 0.15 {hide=instance}
T {----------------------------------------------------------------------
gate_nand2.sym  symbol of the two-input NAND
----------------------------------------------------------------------} -60 -180 0 0 0.2 0.2 {hide=instance}
