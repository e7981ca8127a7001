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

# A port label on a metal shape that the caller has drawn in the top cell.
proc lazuli::dev::port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    magic::label $name c $layer
    magic::select area label
    magic::port make
    magic::select clear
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

# One row of nf sg13_lv_pmos fingers on one diffusion from the kit's
# generator, its lower left corner (the n-well edge) at x y. Gate contacts
# are drawn at the top only, and every via, strap and label is left to the
# caller.
proc lazuli::dev::pmos_row {w l nf x y} {
    set origin [list [format %.3fum $x] [format %.3fum $y]]
    magic::box values {*}$origin {*}$origin
    set instance [lazuli::cell::instance_name sg13_lv_pmos]
    magic::gencell sg13g2::sg13_lv_pmos $instance w $w l $l nf $nf m 1 \
        guard 0 doports 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 \
        conn_gates 0 gate_ring 0
    magic::select cell $instance
    lassign [magic::box values] x1 y1 x2 y2
    magic::select clear

    # The caller's wiring follows lazuli::kit::mos_frame, so the row must
    # land where that frame puts it.
    set frame [lazuli::kit::mos_frame $w $l $nf]
    set expected [list $x $y [expr {$x + [dict get $frame width]}] \
        [expr {$y + [dict get $frame height]}]]
    foreach got [list $x1 $y1 $x2 $y2] want $expected {
        if {abs($got - $want) > 1e-3} {
            error "lazuli: sg13_lv_pmos row w $w l $l nf $nf spans\
                $x1 $y1 $x2 $y2, not $expected"
        }
    }
    return [list $x1 $y1 $x2 $y2]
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
