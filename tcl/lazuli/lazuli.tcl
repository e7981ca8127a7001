# ----------------------------------------------------------------------
# lazuli.tcl  layout generators for IHP SG13G2 1.2 V devices
# ----------------------------------------------------------------------

package provide lazuli 0.1

namespace eval lazuli {
    variable root [file dirname [file normalize [info script]]]
}

foreach part {kit params spice lib sizes order guardring respair cappair mirror cmos preamp ringstage gate} {
    source [file join $lazuli::root $part.tcl]
}

# drawing needs Magic with the kit's device generators
if {[info commands magic::gencell] ne ""} {
    foreach part {device cell} {
        source [file join $lazuli::root $part.tcl]
    }
}
