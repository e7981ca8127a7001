# ----------------------------------------------------------------------
# kit_negative.toml  kit figures with a negative figure
# ----------------------------------------------------------------------

[on_resistance]
supplies = [1.08, 1.20, 1.32]

[on_resistance.tt]
process = "tt"
temp    = 27
nmos    = [1789.61, 1488.94, 1296.61]
pmos    = [2207.25, 1925.04, 1730.97]

[on_resistance.ss_hot]
process = "ss"
temp    = 85
nmos    = [2167.62, 1779.92, 1532.74]
pmos    = [2750.87, -2379.85, 2127.43]

[on_resistance.ff_cold]
process = "ff"
temp    = -40
nmos    = [1534.72, 1296.13, 1143.12]
pmos    = [1633.45, 1422.66, 1277.92]
