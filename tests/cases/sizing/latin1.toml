# ----------------------------------------------------------------------
# latin1.toml  plan saved in Latin-1 rather than UTF-8
# ----------------------------------------------------------------------

# résistance du filtre
[filter]
r_ohm = 60000.0
