# ----------------------------------------------------------------------
# preamp.tcl  preamplifier and latch sizes built in CI
# ----------------------------------------------------------------------

lazuli::lib::size preamp small      {wn 1 wp 2 l 0.5 fingers 2}
lazuli::lib::size preamp comparator {wn 2 wp 4 l 10 fingers 2 enable 1}
lazuli::lib::size preamp latch      {wn 1 wp 2 l 0.13 fingers 2 enable 1 cross 1}
