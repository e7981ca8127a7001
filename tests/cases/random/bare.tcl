# ----------------------------------------------------------------------
# bare.tcl  guard 0 sizes of respair and mirror
# ----------------------------------------------------------------------

# Picked to span the ranges: each resistor type at three values, counts and widths in both patterns, and mirrors from w 0.15 to 10 um and l 0.13 to 10 um with two to six devices, a row of 130 fingers and both patterns.

lazuli::lib::size respair b0  {type rsil  r 2000     w 0.5  nseg 1   pattern interdigitated guard 0}
lazuli::lib::size respair b1  {type rsil  r 60000    w 0.5  nseg 50  pattern centroid       guard 0}
lazuli::lib::size respair b2  {type rsil  r 380      w 10   nseg 2   pattern centroid       guard 0}
lazuli::lib::size respair b3  {type rppd  r 10000    w 0.5  nseg 4   pattern centroid       guard 0}
lazuli::lib::size respair b4  {type rppd  r 500000   w 2    nseg 40  pattern interdigitated guard 0}
lazuli::lib::size respair b5  {type rppd  r 3300     w 0.75 nseg 3   pattern interdigitated guard 0}
lazuli::lib::size respair b6  {type rhigh r 20000    w 0.5  nseg 2   pattern centroid       guard 0}
lazuli::lib::size respair b7  {type rhigh r 200000   w 1    nseg 6   pattern interdigitated guard 0}
lazuli::lib::size respair b8  {type rhigh r 10000000 w 0.5  nseg 40  pattern centroid       guard 0}
lazuli::lib::size mirror  b0  {w 0.15 l 0.13 fingers 2  ratio {2 2}         pattern centroid       guard 0}
lazuli::lib::size mirror  b1  {w 1    l 1    fingers 4  ratio {1 1}         pattern centroid       guard 0}
lazuli::lib::size mirror  b2  {w 10   l 0.5  fingers 4  ratio {1 3}         pattern interdigitated guard 0}
lazuli::lib::size mirror  b3  {w 0.5  l 2    fingers 16 ratio {4 4}         pattern centroid       guard 0}
lazuli::lib::size mirror  b4  {w 0.3  l 0.3  fingers 2  ratio {1 2 3 4 5 6} pattern interdigitated guard 0}
lazuli::lib::size mirror  b5  {w 0.24 l 0.3  fingers 2  ratio {2 1}         pattern centroid       guard 0}
lazuli::lib::size mirror  b6  {w 2    l 4    fingers 4  ratio {1 1 1}       pattern centroid       guard 0}
lazuli::lib::size mirror  b7  {w 10   l 10   fingers 2  ratio {1 1}         pattern interdigitated guard 0}
lazuli::lib::size mirror  b8  {w 0.2  l 0.2  fingers 8  ratio {1 4}         pattern centroid       guard 0}
