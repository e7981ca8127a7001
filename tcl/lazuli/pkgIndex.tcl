# ----------------------------------------------------------------------
# pkgIndex.tcl  package index of lazuli
# ----------------------------------------------------------------------

package ifneeded lazuli 0.1 [list source [file join $dir lazuli.tcl]]
