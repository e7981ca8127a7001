# ----------------------------------------------------------------------
# ringstage.tcl  ring-stage sizes built in CI
# ----------------------------------------------------------------------

lazuli::lib::size ringstage small  {wn 0.5 wp 1 l 0.13 fingers 2 coupling 2}
lazuli::lib::size ringstage medium {wn 1 wp 2 l 0.13 fingers 2 coupling 2}
lazuli::lib::size ringstage cco    {wn 0.5 wp 1 l 0.5 fingers 2 coupling 2}
