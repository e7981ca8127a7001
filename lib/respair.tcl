# ----------------------------------------------------------------------
# respair.tcl  resistor-pair sizes built in CI
# ----------------------------------------------------------------------

lazuli::lib::size respair small  {type rppd  r 10000  w 0.5 nseg 4 pattern centroid}
lazuli::lib::size respair medium {type rhigh r 200000 w 1.0 nseg 6 pattern interdigitated}
lazuli::lib::size respair ppf    {type rsil  r 60000  w 0.5 nseg 48 pattern centroid run 8}
lazuli::lib::size respair bare   {type rppd  r 10000  w 0.5 nseg 4 pattern interdigitated guard 0}
lazuli::lib::size respair bias   {type rhigh r 5000000 w 0.5 nseg 16 pattern centroid}

# Sizes drawn at random within the parameter bounds, at which the pairs
# once missed their resistance or ratio rows because the wiring was left
# out of the segment length and the two chains were wired unequally.
lazuli::lib::size respair rsil_1k9  {type rsil  r 1913 w 2.17 nseg 6 pattern centroid}
lazuli::lib::size respair rsil_1k0  {type rsil  r 1006 w 2.11 nseg 6 pattern interdigitated}
lazuli::lib::size respair rsil_1k4  {type rsil  r 1379 w 1.17 nseg 4 pattern centroid}
lazuli::lib::size respair rhigh_4k1 {type rhigh r 4083 w 1.77 nseg 4 pattern centroid}
