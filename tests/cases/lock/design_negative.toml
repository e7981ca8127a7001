[cells]
resistors  = "a"
capacitors = "b"
coupling   = "c"
shunt      = "d"
bias       = "e"
comparator = "f"

[driver]
ohms = -1.0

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
