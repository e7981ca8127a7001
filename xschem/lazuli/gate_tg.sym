v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="tcleval(X@name @pinlist [lazuli::gate::name [lazuli::gate::check [list kind tg drive @drive ]]] [lazuli::views::multiplier @m ] )"
template="name=U1
drive=1
m=1"}
V {}
S {}
E {}
L 4 -60 0 -20 0 {}
L 4 20 0 60 0 {}
L 4 -20 -15 -20 15 {}
L 4 -20 -15 20 0 {}
L 4 -20 15 20 0 {}
L 4 20 -15 20 15 {}
L 4 20 -15 -20 0 {}
L 4 20 15 -20 0 {}
L 4 0 -40 0 -7.5 {}
L 4 0 17.5 0 40 {}
L 4 40 -40 40 -25 {}
L 4 40 25 40 40 {}
A 4 0 12.5 5 180 360 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=B dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=C dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=CB dir=inout}
B 5 37.5 -42.5 42.5 -37.5 {name=VDD dir=inout}
B 5 37.5 37.5 42.5 42.5 {name=VSS dir=inout}
T {A} -57.5 -15 0 0 0.15 0.15 {}
T {B} 57.5 -15 0 1 0.15 0.15 {}
T {C} 5 -40 0 0 0.15 0.15 {}
T {CB} 5 30 0 0 0.15 0.15 {}
T {VDD} 45 -40 0 0 0.15 0.15 {}
T {VSS} 45 30 0 0 0.15 0.15 {}
T {@name} -40 -90 0 0 0.2 0.2 {}
T {tg x@drive m=@m} -40 -75 0 0 0.2 0.2 {layer=13}
T {Every @token in the format is followed by a space, because xschem
reads a following ] or \} as part of the token name.} -60 -140 0 0 0.15 0.15 {hide=instance}
T {----------------------------------------------------------------------
gate_tg.sym  symbol of the CMOS transmission gate
----------------------------------------------------------------------} -60 -180 0 0 0.2 0.2 {hide=instance}
