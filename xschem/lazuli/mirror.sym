v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="tcleval(X@name [lazuli::mirror::pins [list @pinlist ] \{@ratio \}] [lazuli::mirror::name [lazuli::mirror::check [list w @w l @l fingers @fingers ratio \{@ratio \} pattern @pattern guard @guard ]]] )"
template="name=M1
w=1
l=1
fingers=4
ratio=\\"1 1\\"
pattern=centroid
guard=1"}
V {}
S {}
E {}
L 4 -40 -70 40 -70 {}
L 4 40 -70 40 70 {}
L 4 40 70 -40 70 {}
L 4 -40 70 -40 -70 {}
L 4 -60 -50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 -60 50 -40 50 {}
L 4 40 0 60 0 {}
L 4 0 -90 0 -70 {}
L 4 10 -55 10 55 {}
L 4 20 -55 20 55 {}
L 4 20 0 40 0 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=D0 dir=inout}
B 5 -62.5 -32.5 -57.5 -27.5 {name=D1 dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=D2 dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=D3 dir=inout}
B 5 -62.5 27.5 -57.5 32.5 {name=D4 dir=inout}
B 5 -62.5 47.5 -57.5 52.5 {name=D5 dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=G dir=inout}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
T {D0} -35 -57.5 0 0 0.15 0.15 {}
T {D1} -35 -37.5 0 0 0.15 0.15 {}
T {D2} -35 -17.5 0 0 0.15 0.15 {}
T {D3} -35 2.5 0 0 0.15 0.15 {}
T {D4} -35 22.5 0 0 0.15 0.15 {}
T {D5} -35 42.5 0 0 0.15 0.15 {}
T {G} 25 -17.5 0 0 0.15 0.15 {}
T {VDD} 5 -67.5 0 0 0.15 0.15 {}
T {@name} 50 -110 0 0 0.2 0.2 {}
T {w=@w l=@l fingers=@fingers} 50 -95 0 0 0.2 0.2 {layer=13}
T {ratio=@ratio} 50 -80 0 0 0.2 0.2 {layer=13}
T {@pattern guard=@guard} 50 -65 0 0 0.2 0.2 {layer=13}
T {Every @token in the format is followed by a space, because xschem
reads a following ] or \} as part of the token name. Pins past the
last entry of ratio stay unconnected and are left out of the netlist.} -60 -180 0 0 0.15 0.15 {hide=instance}
T {----------------------------------------------------------------------
mirror.sym  symbol of the PMOS current-mirror row
----------------------------------------------------------------------} -60 -220 0 0 0.2 0.2 {hide=instance}
