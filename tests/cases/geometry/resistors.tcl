# ----------------------------------------------------------------------
# resistors.tcl  resistor pairs with moved, missing and extra units
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ---- column order that a case can set --------------------------------

rename lazuli::respair::columns lazuli::respair::generator_columns
set order {}
proc lazuli::respair::columns {p} {
    if {[llength $::order]} {return $::order}
    return [generator_columns $p]
}

proc pair_record {name p columns units_a units_b} {
    set ::order $columns
    set members [list [member A $units_a {A1 A2}] [member B $units_b {B1 B2}]]
    set pair [group pair [dict get $p type] [dict get $p pattern] [dict get $p w] \
        [lazuli::respair::segment_length $p] $members 2 SUB]
    set ring [lazuli::guardring::ring_record [lazuli::respair::ring $p]]
    set ::order {}
    return [dict create cell $name groups [list $pair] rings [list $ring]]
}

proc draw_pair {name p columns} {
    set ::order $columns
    lazuli::cell::make $name [list lazuli::respair::draw $p]
    set ::order {}
}

# Moves one column and its stubs east, the Metal2 rows stretching
# behind it.
proc move_column {p index distance} {
    lassign [dict get [lazuli::respair::ring $p] box] x1 y1 x2 y2
    set x [lazuli::respair::column_x $p $index]
    stretch e [expr {$x - 0.45}] [expr {$y1 + 0.01}] \
        [expr {$x + 0.45}] [expr {$y2 - 0.01}] $distance
}

set centroid [lazuli::respair::check {type rppd r 2000 w 0.5 nseg 2 pattern centroid}]
set interleaved [lazuli::respair::check \
    {type rppd r 2000 w 0.5 nseg 2 pattern interdigitated}]

# ---- centroid offset at and past one grid step -----------------------

# Columns D A B B A D: an A unit moves, then a B unit.
foreach {label index distance} {moved_10 4 0.010 moved_15 4 0.015 moved_b_15 2 0.015} {
    case res_$label {
        set name geometry_res_$label
        draw_pair $name $centroid {}
        move_column $centroid $index $distance
        lazuli::cell::write_gds $name
        describe res_$label [pair_record $name $centroid {} 2 2]
    }
}

# ---- one unit more in A, then in B -----------------------------------

foreach {label columns} {a_more {D A B A B A D} b_more {D B A B A B D}} {
    case res_$label {
        set name geometry_res_$label
        draw_pair $name $interleaved $columns
        lazuli::cell::write_gds $name
        describe res_$label [pair_record $name $interleaved $columns 2 2]
    }
}

# ---- interdigitated offset at and past one pitch ---------------------

case res_blocks {
    draw_pair geometry_res_blocks $interleaved {D A A B B D}
    lazuli::cell::write_gds geometry_res_blocks
    describe res_blocks [pair_record geometry_res_blocks $interleaved \
        {D A A B B D} 2 2]
}

# The last B moves away from its neighbour, then the first A moves
# closer to its own, which shortens the pitch.
foreach {label index} {moved 4 moved_first 1} {
    case res_blocks_$label {
        set name geometry_res_blocks_$label
        draw_pair $name $interleaved {D A A B B D}
        move_column $interleaved $index 0.010
        lazuli::cell::write_gds $name
        describe res_blocks_$label [pair_record $name $interleaved \
            {D A A B B D} 2 2]
    }
}

# ---- pair without its ring, tied by its own ptap square --------------

case res_bare {
    set name [lazuli::respair type rhigh r 200000 w 1.0 nseg 6 \
        pattern interdigitated guard 0]
    lazuli::cell::write_gds $name
    file copy -force [file join groups $name.json] groups/res_bare.json
}

finish
