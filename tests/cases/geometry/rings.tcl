# ----------------------------------------------------------------------
# rings.tcl  guard rings at and past the check's limits
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc ring_record {name p} {
    return [dict create cell $name groups {} \
        rings [list [lazuli::guardring::ring_record $p]]]
}

proc draw_ring {name p {label 1}} {
    lazuli::cell::make $name [list lazuli::guardring::draw $p $label]
}

# Takes contacts out of the ring and fills their place with diffusion
# and Metal1 again.
proc remove_contacts {x1 y1 x2 y2} {
    magic::box values [um $x1] [um $y1] [um $x2] [um $y2]
    magic::erase psc
    magic::paint psd
    magic::paint m1
}

set small  [lazuli::guardring::check {kind ptap box {0 0 2 2}}]
set medium [lazuli::guardring::check {kind ptap box {0 0 20 10}}]

# ---- longest stretch that the generator draws ------------------------

# The last stretch of each 2.995 um centre line is 0.995 um, twice the
# pitch less one grid step.
case ring_limit {
    set name [lazuli::guardring kind ptap box {0 0 2.495 2}]
    lazuli::cell::write_gds $name
    file copy -force [file join groups $name.json] groups/ring_limit.json
}

# ---- left side short of the top by one grid step ---------------------

case ring_short {
    draw_ring geometry_ring_short $small
    magic::box values [um -0.5] [um 1.995] [um 0] [um 2.0]
    magic::erase psd
    magic::erase m1
    lazuli::cell::write_gds geometry_ring_short
    describe ring_short [ring_record geometry_ring_short $small]
}

# ---- contacts missing ------------------------------------------------

# One contact of the bottom side, one of the right side, the corner
# contact where the centre line starts, and three of the bottom side.
foreach {label x y count} {
    one_gap    9.75  -0.25 1
    side_gap   20.25 5.25  1
    corner_gap -0.25 -0.25 1
    gap        9.75  -0.25 3
} {
    case ring_$label {
        set name geometry_ring_$label
        draw_ring $name $medium
        set reach [expr {0.08 + 0.5 * ($count - 1) / 2.0}]
        if {$y == -0.25} {
            remove_contacts [expr {$x - $reach}] -0.33 [expr {$x + $reach}] -0.17
        } else {
            remove_contacts [expr {$x - 0.08}] [expr {$y - $reach}] \
                [expr {$x + 0.08}] [expr {$y + $reach}]
        }
        lazuli::cell::write_gds $name
        describe ring_$label [ring_record $name $medium]
    }
}

# ---- labels and implant against the description ----------------------

case ring_unlabelled {
    draw_ring geometry_ring_unlabelled $small 0
    lazuli::cell::write_gds geometry_ring_unlabelled
    describe ring_unlabelled [ring_record geometry_ring_unlabelled $small]
}

case ring_good {
    draw_ring geometry_ring_good $small
    lazuli::cell::write_gds geometry_ring_good
    describe ring_good [ring_record geometry_ring_good $small]
    describe ring_wrong_net [ring_record geometry_ring_good \
        [dict replace $small net GND]]
    describe ring_wrong_kind [ring_record geometry_ring_good \
        [dict replace $small kind ntap]]
}

finish
