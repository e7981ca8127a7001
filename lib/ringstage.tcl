# ----------------------------------------------------------------------
# ringstage.tcl  ring-stage sizes built in CI
# ----------------------------------------------------------------------

lazuli::lib::size ringstage small  {wn 0.15 wp 0.3 l 0.5  wc 0.15 lc 2 fingers 2 coupling 2}
lazuli::lib::size ringstage medium {wn 0.3  wp 0.6 l 0.3  wc 0.15 lc 3 fingers 2 coupling 2}
lazuli::lib::size ringstage cco    {wn 0.5  wp 1   l 0.13 wc 0.15 lc 2 fingers 2 coupling 2}
