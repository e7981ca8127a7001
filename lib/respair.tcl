# ----------------------------------------------------------------------
# respair.tcl  resistor-pair sizes built in CI
# ----------------------------------------------------------------------

lazuli::lib::size respair small  {type rppd  r 10000  w 0.5 nseg 4 pattern centroid}
lazuli::lib::size respair medium {type rhigh r 200000 w 1.0 nseg 6 pattern interdigitated}
lazuli::lib::size respair ppf    {type rsil  r 60000  w 0.5 nseg 50 pattern centroid}
lazuli::lib::size respair bare   {type rppd  r 10000  w 0.5 nseg 4 pattern interdigitated guard 0}
