# ----------------------------------------------------------------------
# kit_no_ss_hot.toml  kit figures without the ss_hot table
# ----------------------------------------------------------------------

[on_resistance]
supplies = [1.08, 1.20, 1.32]

[on_resistance.tt]
process = "tt"
temp    = 27
nmos    = [1789.61, 1488.94, 1296.61]
pmos    = [2207.25, 1925.04, 1730.97]

[on_resistance.ff_cold]
process = "ff"
temp    = -40
nmos    = [1534.72, 1296.13, 1143.12]
pmos    = [1633.45, 1422.66, 1277.92]
