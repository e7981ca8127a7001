# ----------------------------------------------------------------------
# ringstage.tcl  ring-stage sizes built in CI
# ----------------------------------------------------------------------

lazuli::lib::size ringstage small  {wn 0.15 wp 0.3 l 0.5 fingers 2 coupling 2}
lazuli::lib::size ringstage medium {wn 0.3  wp 0.6 l 1   fingers 4 coupling 2}
lazuli::lib::size ringstage cco    {wn 0.15 wp 0.3 l 1   fingers 2 coupling 2}
