# ----------------------------------------------------------------------
# gate.tcl  logic gates built in CI
# ----------------------------------------------------------------------

lazuli::lib::size gate inv1  {kind inv}
lazuli::lib::size gate inv4  {kind inv drive 4}
lazuli::lib::size gate nand2 {kind nand2}
lazuli::lib::size gate nor2  {kind nor2}
lazuli::lib::size gate tg    {kind tg}
lazuli::lib::size gate dff   {kind dff}
