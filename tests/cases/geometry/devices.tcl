# ----------------------------------------------------------------------
# devices.tcl  cap_cmim and sg13_lv_pmos groups from the kit's generators
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ---- cap_cmim row ----------------------------------------------------

# The kit draws a unit's Metal5 0.6 um past its MIM all round, and its
# TopMetal1 plate 0.2 um inside the MIM.
set cap_size   3.0
set cap_margin 0.6
set cap_pitch  [expr {$cap_size + 2 * $cap_margin + 0.6}]

proc cap_unit {index} {
    global cap_size cap_pitch
    set x [expr {$index * $cap_pitch}]
    magic::box values [um $x] 0um [um $x] 0um
    set instance [lazuli::cell::instance_name cap]
    magic::gencell sg13g2::cap_cmim $instance w $cap_size l $cap_size \
        nx 1 ny 1 doports 0
    magic::select cell $instance
    lassign [magic::box values] x1 y1
    magic::select clear
    if {abs($x1 - $x) > 1e-3 || abs($y1) > 1e-3} {
        error "cap_cmim unit landed at $x1 $y1, not at $x 0"
    }
}

proc cap_centre {index} {
    global cap_size cap_margin cap_pitch
    return [expr {$index * $cap_pitch + $cap_margin + $cap_size / 2.0}]
}

# Units A B B A on one Metal5 plate. A's tops join above the row and
# B's below it, and a fifth unit, when asked for, is left unconnected.
proc draw_caps {units} {
    global cap_size cap_margin cap_pitch
    for {set index 0} {$index < $units} {incr index} {
        cap_unit $index
    }
    set height [expr {$cap_size + 2 * $cap_margin}]
    set right [expr {($units - 1) * $cap_pitch + $height}]
    lazuli::dev::rect m5 0 0 $right $height
    lazuli::dev::port BOT m5 [expr {$height + 0.1}] 1.0 [expr {$height + 0.5}] 1.4

    set middle [expr {$height / 2.0}]
    foreach index {0 3} {
        set x [cap_centre $index]
        lazuli::dev::rect m6 [expr {$x - 0.5}] $middle [expr {$x + 0.5}] \
            [expr {$height + 1.8}]
    }
    lazuli::dev::rect m6 [expr {[cap_centre 0] - 0.5}] [expr {$height + 0.8}] \
        [expr {[cap_centre 3] + 0.5}] [expr {$height + 1.8}]
    lazuli::dev::port TA m6 [expr {[cap_centre 0] + 1.0}] [expr {$height + 0.8}] \
        [expr {[cap_centre 0] + 2.0}] [expr {$height + 1.8}]
    foreach index {1 2} {
        set x [cap_centre $index]
        lazuli::dev::rect m6 [expr {$x - 0.5}] -1.8 [expr {$x + 0.5}] $middle
    }
    lazuli::dev::rect m6 [expr {[cap_centre 1] - 0.5}] -1.8 \
        [expr {[cap_centre 2] + 0.5}] -0.8
    lazuli::dev::port TB m6 [expr {[cap_centre 1] + 1.0}] -1.8 \
        [expr {[cap_centre 1] + 2.0}] -0.8
}

proc cap_record {name units_a units_b} {
    global cap_size
    set members [list [member A $units_a {TA BOT}] [member B $units_b {TB BOT}]]
    return [dict create cell $name \
        groups [list [group caps cap_cmim centroid $cap_size $cap_size $members]] \
        rings {}]
}

case cap_pair {
    lazuli::cell::make geometry_cap_pair {draw_caps 4}
    lazuli::cell::write_gds geometry_cap_pair
    describe cap_pair       [cap_record geometry_cap_pair 2 2]
    describe cap_pair_a1    [cap_record geometry_cap_pair 1 2]
    describe cap_pair_a3    [cap_record geometry_cap_pair 3 2]
}

case cap_stray {
    lazuli::cell::make geometry_cap_stray {draw_caps 5}
    lazuli::cell::write_gds geometry_cap_stray
    describe cap_stray [cap_record geometry_cap_stray 2 2]
}

# Half of the last unit is stretched, so that its MIM is wider by one or
# two grid steps, narrower, or taller.
foreach {label direction distance} {
    wide_5    e 0.005
    wide_10   e 0.010
    narrow_10 w 0.010
    tall_10   n 0.010
} {
    case cap_$label {
        set name geometry_cap_$label
        lazuli::cell::make $name {draw_caps 4}
        set x [cap_centre 3]
        set half [expr {$cap_size / 2.0 + $cap_margin + 0.1}]
        set top [expr {$cap_size + 2 * $cap_margin + 0.1}]
        if {$direction eq "n"} {
            stretch n [expr {$x - $half}] [expr {$top / 2.0 + 0.6}] \
                [expr {$x + $half}] $top $distance
        } else {
            stretch $direction [expr {$x + 0.6}] -0.1 [expr {$x + $half}] $top \
                $distance
        }
        lazuli::cell::write_gds $name
        describe cap_$label [cap_record $name 2 2]
    }
}

# ---- sg13_lv_pmos fingers --------------------------------------------

# Four fingers between the strips s0 d1 s2 d3 s4 of one device. The outer
# sources s0 and s4 join below the device as X, and s2 is M, so that
# fingers 1 and 4 form A and fingers 2 and 3 form B about one centre.
# The strips' Metal1 runs from 0.44 um to 2.3 um, 0.88 um apart.
proc draw_fingers {} {
    magic::box values 0um 0um 0um 0um
    magic::gencell sg13g2::sg13_lv_pmos fingers w 2 l 0.5 nf 4 doports 0
    foreach strip {0 4} {
        set x [expr {0.46 + 0.88 * $strip}]
        lazuli::dev::rect m1 [expr {$x - 0.15}] -0.9 [expr {$x + 0.15}] 0.44
    }
    lazuli::dev::rect m1 0.31 -0.9 4.13 -0.6
    lazuli::dev::port X m1 2.0 -0.9 2.4 -0.6
    lazuli::dev::port M m1 2.07 1.0 2.37 1.4
}

proc finger_record {name units_a units_b} {
    set members [list [member A $units_a X] [member B $units_b M]]
    return [dict create cell $name \
        groups [list [group fingers sg13_lv_pmos centroid 2 0.5 $members]] \
        rings {}]
}

case pmos_fingers {
    lazuli::cell::make geometry_pmos_fingers draw_fingers
    lazuli::cell::write_gds geometry_pmos_fingers
    describe pmos_fingers    [finger_record geometry_pmos_fingers 2 2]
    describe pmos_fingers_a1 [finger_record geometry_pmos_fingers 1 2]
    describe pmos_fingers_b3 [finger_record geometry_pmos_fingers 2 3]
}

finish
