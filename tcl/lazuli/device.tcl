# ----------------------------------------------------------------------
# device.tcl  kit devices, shapes, vias and ports in Magic
# ----------------------------------------------------------------------

namespace eval lazuli::dev {
    # marker boxes for the GDS of each cell: layer datatype x1 y1 x2 y2
    variable extra [dict create]
    variable current ""
}

# ---- shapes -------------------------------------------------------------

proc lazuli::dev::rect {layer x1 y1 x2 y2} {
    set coordinates {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend coordinates [format %.3fum [lazuli::kit::snap $value]]
    }
    magic::box values {*}$coordinates
    magic::paint $layer
}

# Via1 of the minimum cut, with Metal1 and Metal2 landings 0.3 um square.
proc lazuli::dev::via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# One via cut of the minimum size (via1 to via4) centred at x y. Magic
# draws the metal on either side under the cut.
proc lazuli::dev::cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A stack of vias from Metal1 up to Metal4 at x y, the Metal2 and Metal3
# landings at their minimum area.
proc lazuli::dev::stack_to_metal4 {x y} {
    foreach layer {m2 m3} {
        rect $layer [expr {$x - 0.19}] [expr {$y - 0.19}] \
            [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
    foreach layer {via1 via2 via3} {cut $layer $x $y}
}

# A port label on a metal shape that the caller has drawn in the top cell.
proc lazuli::dev::port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    magic::label $name c $layer
    magic::select area label
    magic::port make
    magic::select clear
}

# A net label that is not a port, on a metal shape already drawn.
proc lazuli::dev::label {name layer x y} {
    set point [list [format %.3fum $x] [format %.3fum $y]]
    magic::box values {*}$point {*}$point
    magic::label $name c $layer
}

# ---- kit devices --------------------------------------------------------

# A row of ncolumns equal resistor bodies from the kit's generator, its
# lower left corner at x y. The repairs: bar 0 keeps the heads' contacts
# square (CntB.h1), vias 0 avoids Metal2 islands (M2.d), guard 0 leaves the
# ring to the guardring generator, doports 0 keeps labels out of the cell.
proc lazuli::dev::resistor_array {type w l ncolumns x y} {
    set origin [list [format %.3fum $x] [format %.3fum $y]]
    magic::box values {*}$origin {*}$origin
    set instance [lazuli::cell::instance_name $type]
    magic::gencell sg13g2::$type $instance w $w l $l nx $ncolumns m 1 \
        guard 0 bar 0 vias 0 doports 0
    magic::select cell $instance
    lassign [magic::box values] x1 y1 x2 y2
    magic::select clear
    if {abs($x1 - $x) > 1e-3 || abs($y1 - $y) > 1e-3} {
        error "lazuli: $type row landed at $x1 $y1, not at $x $y"
    }

    # Magic writes rppd and rhigh without EXTBlock, and rhigh without
    # nSD, so the GDS gets them over the whole row, 0.18 um past the poly.
    set marker [list [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] \
        [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]]
    if {$type in {rppd rhigh}} {
        extra_box 111 0 {*}$marker
    }
    if {$type eq "rhigh"} {
        extra_box 7 0 {*}$marker
    }
    return [list $x1 $y1 $x2 $y2]
}

# A kit MOS device from the kit's generator, its lower left corner at x y,
# without vias, straps or labels. The caller's wiring follows the frame's
# width and height, so the device must land where the frame puts it.
proc lazuli::dev::mos_device {device w l nf top frame x y} {
    set origin [list [format %.3fum $x] [format %.3fum $y]]
    magic::box values {*}$origin {*}$origin
    set instance [lazuli::cell::instance_name $device]
    magic::gencell sg13g2::$device $instance w $w l $l nf $nf m 1 \
        guard 0 doports 0 topc $top botc [expr {!$top}] viasrc 0 viadrn 0 \
        viagate 0 conn_gates 0 gate_ring 0
    magic::select cell $instance
    lassign [magic::box values] x1 y1 x2 y2
    magic::select clear

    set expected [list $x $y [expr {$x + [dict get $frame width]}] \
        [expr {$y + [dict get $frame height]}]]
    foreach got [list $x1 $y1 $x2 $y2] want $expected {
        if {abs($got - $want) > 1e-3} {
            error "lazuli: $device w $w l $l nf $nf spans $x1 $y1 $x2 $y2,\
                not $expected"
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# One row of nf sg13_lv_pmos fingers on one diffusion, its lower left
# corner (the n-well edge) at x y, with the gate contacts at the top only.
proc lazuli::dev::pmos_row {w l nf x y} {
    return [mos_device sg13_lv_pmos $w $l $nf 1 \
        [lazuli::kit::mos_frame $w $l $nf] $x $y]
}

# One finger of sg13_lv_nmos or sg13_lv_pmos, laid out as
# lazuli::kit::mos_unit describes, with the gate contact facing the other
# row.
proc lazuli::dev::mos_unit {type w l x y} {
    return [mos_device sg13_lv_$type $w $l 1 [expr {$type eq "nmos"}] \
        [lazuli::kit::mos_unit $type $w $l] $x $y]
}

proc lazuli::dev::extra_box {layer datatype x1 y1 x2 y2} {
    variable extra
    variable current
    dict lappend extra $current [list $layer $datatype $x1 $y1 $x2 $y2]
}

proc lazuli::dev::extra_boxes {name} {
    variable extra
    if {[dict exists $extra $name]} {return [dict get $extra $name]}
    return {}
}

# One square MIM unit of side s from the kit's generator, centred at x y.
# bconnect, tconnect and upcontact 0 leave all wiring to the caller, and
# no guard is passed, because guard 1 turns the unit into a cap_rfcmim.
proc lazuli::dev::mim_unit {s x y} {
    set half [expr {$s / 2.0 + $lazuli::kit::cmim_bottom}]
    set x1 [lazuli::kit::snap [expr {$x - $half}]]
    set y1 [lazuli::kit::snap [expr {$y - $half}]]
    set origin [list [format %.3fum $x1] [format %.3fum $y1]]
    magic::box values {*}$origin {*}$origin
    set instance [lazuli::cell::instance_name cap_cmim]
    magic::gencell sg13g2::cap_cmim $instance w $s l $s nx 1 ny 1 \
        bconnect 0 tconnect 0 upcontact 0 doports 0
    magic::select cell $instance
    lassign [magic::box values] bx1 by1 bx2 by2
    magic::select clear
    if {abs($bx1 - $x1) > 1e-3 || abs($by1 - $y1) > 1e-3
            || abs($bx2 - $bx1 - 2.0 * $half) > 1e-3} {
        error "lazuli: cap_cmim unit landed at $bx1 $by1 $bx2 $by2,\
            not centred at $x $y with side $s"
    }
    return [list $bx1 $by1 $bx2 $by2]
}

# A stack of vias from Metal1 up to TopMetal1 at x y, each level with a
# landing that meets its own width and enclosure rules.
proc lazuli::dev::stack_to_topmetal1 {x y} {
    foreach {layer half} {m1 0.3 m2 0.3 m3 0.3 m4 0.3 m5 0.41 m6 0.82} {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
    foreach cut {via1 via2 via3 via4} {
        rect $cut [expr {$x - 0.15}] [expr {$y - 0.15}] \
            [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] \
        [expr {$x + 0.31}] [expr {$y + 0.31}]
}
