# ----------------------------------------------------------------------
# mirror.tcl  current-mirror sizes built in CI
# ----------------------------------------------------------------------

lazuli::lib::size mirror pair  {w 1 l 1 fingers 4 ratio {1 1}}
lazuli::lib::size mirror split {w 1 l 0.5 fingers 4 ratio {1 2 2} pattern interdigitated}

# The integral pump's reference, UP source and replica branch at 2 uA.
# Long channels lower the mismatch and the output conductance, which sets
# how far DN/UP moves with V_B.
lazuli::lib::size mirror pump  {w 2 l 4 fingers 4 ratio {1 1 1}}

lazuli::lib::size mirror bare  {w 0.5 l 0.5 fingers 4 ratio {1 2} guard 0}
