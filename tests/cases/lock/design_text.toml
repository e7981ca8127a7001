[cells]
resistors  = "a"
capacitors = "b"
coupling   = "c"
shunt      = "d"
bias       = "e"
comparator = "f"

[driver]
ohms = "thirty"

[comparator]
load_ff = 0.0

[supply]
vdd      = 1.2
vdd_high = 1.32

[[condition]]
name = "tt"
res  = "typ"
cap  = "typ"
temp = 27.0
