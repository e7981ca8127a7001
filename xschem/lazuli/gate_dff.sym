v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="tcleval(X@name @pinlist [lazuli::gate::name [lazuli::gate::check [list kind dff drive @drive ]]] [lazuli::views::multiplier @m ] )"
template="name=U1
drive=1
m=1"}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 0 -40 0 {}
L 4 -60 30 -40 30 {}
L 4 40 -30 60 -30 {}
L 4 40 30 60 30 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -40 -7 -30 0 {}
L 4 -30 0 -40 7 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=D dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=CK dir=inout}
B 5 -62.5 27.5 -57.5 32.5 {name=R dir=inout}
B 5 57.5 -32.5 62.5 -27.5 {name=Q dir=inout}
B 5 57.5 27.5 62.5 32.5 {name=QN dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {D} -35 -37.5 0 0 0.15 0.15 {}
T {CK} -27.5 -7.5 0 0 0.15 0.15 {}
T {R} -35 22.5 0 0 0.15 0.15 {}
T {Q} 35 -37.5 0 1 0.15 0.15 {}
T {QN} 35 22.5 0 1 0.15 0.15 {}
T {VDD} 5 -67.5 0 0 0.15 0.15 {}
T {VSS} 5 57.5 0 0 0.15 0.15 {}
T {@name} -40 -110 0 0 0.2 0.2 {}
T {dff x@drive m=@m} -40 -95 0 0 0.2 0.2 {layer=13}
T {Every @token in the format is followed by a space, because xschem
reads a following ] or \} as part of the token name.} -60 -160 0 0 0.15 0.15 {hide=instance}
T {----------------------------------------------------------------------
gate_dff.sym  symbol of the D flip-flop with reset
----------------------------------------------------------------------} -60 -200 0 0 0.2 0.2 {hide=instance}
