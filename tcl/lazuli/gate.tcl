# ----------------------------------------------------------------------
# gate.tcl  static CMOS gates and the D flip-flop with reset
# ----------------------------------------------------------------------

namespace eval lazuli::gate {
    # one finger of drive 1, at the kit's minimum length so that an NMOS
    # that is off in power-down leaks least
    variable wn     0.50
    variable wp     1.00
    variable length 0.13
}

lazuli::param::define gate {
    {kind   enum {}  values {inv nand2 nor2 tg dff}}
    {drive  int  1   min 1 max 8}
}

# ---- parameters -------------------------------------------------------

proc lazuli::gate::check {arguments} {
    return [lazuli::param::parse gate $arguments]
}

proc lazuli::gate::name {p} {
    return gate_[dict get $p kind]_x[dict get $p drive]
}

proc lazuli::gate::ports {p} {
    switch -- [dict get $p kind] {
        inv   {set ports {A Y}}
        nand2 -
        nor2  {set ports {A B Y}}
        tg    {set ports {A B C CB}}
        dff   {set ports {D CK R Q QN}}
    }
    return [concat $ports VDD VSS]
}

# ---- circuits ----------------------------------------------------------

# An inverter, as devices named after prefix, of k fingers.
proc lazuli::gate::inverter {prefix in out k} {
    variable wn
    variable wp
    variable length
    return [list \
        [list N$prefix nmos $out $in VSS $wn $length $k] \
        [list P$prefix pmos $out $in VDD $wp $length $k]]
}

# A transmission gate between a and b, on while on is high and off low.
proc lazuli::gate::transmission {prefix a b on off k} {
    variable wn
    variable wp
    variable length
    return [list \
        [list N$prefix nmos $b $on $a $wn $length $k] \
        [list P$prefix pmos $b $off $a $wp $length $k]]
}

# A NOR2 with the series PMOS on the supply side of A.
proc lazuli::gate::nor {prefix a b out middle k} {
    variable wn
    variable wp
    variable length
    return [list \
        [list N${prefix}A nmos $out $a VSS $wn $length $k] \
        [list N${prefix}B nmos $out $b VSS $wn $length $k] \
        [list P${prefix}A pmos $middle $a VDD $wp $length $k] \
        [list P${prefix}B pmos $out $b $middle $wp $length $k]]
}

# The flip-flop is a master and a slave latch of transmission gates, each
# holding its state through an inverter and a NOR2 with R. The master is
# open while CK is low and the slave while CK is high, so Q takes D on the
# rising edge of CK. R high forces the slave's output low at once, and
# forces the master's stored node low through its feedback, so that R
# falling while CK is high still leaves Q low until the next rising edge.
# With the master's NOR2 in the forward path instead, the slave would pass
# a high level to Q as soon as R fell.
proc lazuli::gate::devices {p} {
    variable wn
    variable wp
    variable length
    set k [dict get $p drive]
    switch -- [dict get $p kind] {
        inv {
            return [inverter 0 A Y $k]
        }
        nand2 {
            return [list \
                [list NA nmos Y A X   $wn $length $k] \
                [list NB nmos X B VSS $wn $length $k] \
                [list PA pmos Y A VDD $wp $length $k] \
                [list PB pmos Y B VDD $wp $length $k]]
        }
        nor2 {
            return [nor 0 A B Y X $k]
        }
        tg {
            return [transmission 0 A B C CB $k]
        }
        dff {
            return [concat \
                [inverter CK CK CKB 1] \
                [transmission D D MA CKB CK 1] \
                [inverter MI MA MB 1] \
                [nor M MB R MF MX 1] \
                [transmission MF MF MA CK CKB 1] \
                [transmission S MB SA CK CKB 1] \
                [nor S SA R SB SX 1] \
                [inverter SI SB SF 1] \
                [transmission SF SF SA CKB CK 1] \
                [inverter QN SB QN $k] \
                [inverter Q QN Q $k]]
        }
    }
}

# ---- views -------------------------------------------------------------

proc lazuli::gate::spice {p} {
    return [lazuli::spice::subckt [name $p] [ports $p] \
        [lazuli::cmos::spice_lines [devices $p]] \
        "lazuli gate [lazuli::spice::params_line $p]"]
}

# A gate holds no matched group, so it has no description for the
# geometry check.
proc lazuli::gate::groups {p} {
    return ""
}

# ---- drawing -----------------------------------------------------------

proc lazuli::gate::draw {p} {
    set devices [devices $p]
    lazuli::cmos::draw [dict create \
        nmos [lazuli::cmos::row $devices nmos [lazuli::cmos::in_order $devices nmos]] \
        pmos [lazuli::cmos::row $devices pmos [lazuli::cmos::in_order $devices pmos]]] \
        [ports $p]
}

# ---- generator ---------------------------------------------------------

proc lazuli::gate {args} {
    return [lazuli::cell::generate gate $args]
}
