# ----------------------------------------------------------------------
# guardring.tcl  guard-ring sizes built in CI
# ----------------------------------------------------------------------

lazuli::lib::size guardring ptap_small  {kind ptap box {0 0 2 2}}
lazuli::lib::size guardring ptap_medium {kind ptap box {0 0 20 10}}
lazuli::lib::size guardring ptap_large  {kind ptap box {0 0 60 40} width 1.0 pitch 0.68}
lazuli::lib::size guardring ntap_small  {kind ntap box {0 0 2 2}}
lazuli::lib::size guardring ntap_medium {kind ntap box {0 0 20 10} nwell 1}
lazuli::lib::size guardring ntap_large  {kind ntap box {0 0 60 40} width 1.0 pitch 0.68 nwell 1}
