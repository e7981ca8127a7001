v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="tcleval(X@name @pinlist [lazuli::guardring::name [lazuli::guardring::check [list kind @kind box \{@box \} width @width pitch @pitch nwell @nwell net @net ]]] )"
template="name=G1
kind=ptap
box=\\"0 0 2 2\\"
width=0.5
pitch=0.5
nwell=0
net=auto"}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -30 -30 30 -30 {}
L 4 30 -30 30 30 {}
L 4 30 30 -30 30 {}
L 4 -30 30 -30 -30 {}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=TAP dir=inout}
T {@net} 5 45 0 0 0.15 0.15 {}
T {@name} -40 -110 0 0 0.2 0.2 {}
T {@kind nwell=@nwell} -40 -95 0 0 0.2 0.2 {layer=13}
T {box=@box} -40 -80 0 0 0.2 0.2 {layer=13}
T {w=@width p=@pitch} -40 -65 0 0 0.2 0.2 {layer=13}
T {Every @token in the format is followed by a space, because xschem
reads a following ] or \} as part of the token name.} -60 -160 0 0 0.15 0.15 {hide=instance}
T {----------------------------------------------------------------------
guardring.sym  symbol of the closed ptap or ntap ring
----------------------------------------------------------------------} -60 -200 0 0 0.2 0.2 {hide=instance}
