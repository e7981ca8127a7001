# ----------------------------------------------------------------------
# ring_unlabelled.tcl  a lone ptap ring drawn without its port label
# ----------------------------------------------------------------------

set top [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $top tcl]
package require lazuli
set lazuli::views::outdir [pwd]

set p [lazuli::guardring::check {kind ptap box {0 0 2 2}}]
set name [lazuli::guardring::name $p]
lazuli::cell::make $name [list lazuli::guardring::draw $p 0]
lazuli::cell::write_gds $name
exit 0
