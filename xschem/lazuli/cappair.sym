v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="tcleval(X@name @@A1 @@A2 @@B1 @@B2 [lazuli::cappair::sub [list c @c array @array dummies @dummies guard @guard ] [list @@SUB ] ] [lazuli::cappair::name [lazuli::cappair::check [list c @c array @array dummies @dummies guard @guard ]]] )"
template="name=C1
c=500
array=2
dummies=0
guard=1"}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 -60 -30 -25 -30 {}
L 4 -60 30 -25 30 {}
L 4 25 -30 60 -30 {}
L 4 25 30 60 30 {}
L 4 0 50 0 70 {}
L 4 -25 -30 -25 -5 {}
L 4 -35 -5 -15 -5 {}
L 4 -35 5 -15 5 {}
L 4 -25 5 -25 30 {}
L 4 25 -30 25 -5 {}
L 4 15 -5 35 -5 {}
L 4 15 5 35 5 {}
L 4 25 5 25 30 {}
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
T {@c fF} -40 -95 0 0 0.2 0.2 {layer=13}
T {array=@array dummies=@dummies} -40 -80 0 0 0.2 0.2 {layer=13}
T {guard=@guard} -40 -65 0 0 0.2 0.2 {layer=13}
T {A1 and B1 are the top plates. Every @token in the format is followed
by a space, because xschem reads a following ] or \} as part of the
token name.} -60 -170 0 0 0.15 0.15 {hide=instance}
T {----------------------------------------------------------------------
cappair.sym  symbol of the common-centroid MIM capacitor pair
----------------------------------------------------------------------} -60 -210 0 0 0.2 0.2 {hide=instance}
