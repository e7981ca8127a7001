# ----------------------------------------------------------------------
# garbled.toml  plan cut off inside a table header
# ----------------------------------------------------------------------

[supply
nominal  = 1.20
low      = 1.08
