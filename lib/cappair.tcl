# ----------------------------------------------------------------------
# cappair.tcl  capacitor-pair sizes built in CI
# ----------------------------------------------------------------------

lazuli::lib::size cappair small  {c 200 array 2}
lazuli::lib::size cappair medium {c 600 array 4 dummies 1}
lazuli::lib::size cappair ppf    {c 500 array 2}
