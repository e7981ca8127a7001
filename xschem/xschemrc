# ----------------------------------------------------------------------
# xschemrc  xschem setup for the lazuli symbols and benches
# ----------------------------------------------------------------------

set lazuli_xschem [file dirname [file normalize [info script]]]

# ---- kit -------------------------------------------------------------

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}

# The kit's rc reads its menus from $PDK_ROOT/$PDK, so PDK is forced to
# this kit to avoid loading another kit from a shell that names it.
set env(PDK) ihp-sg13g2
source [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]

# ---- project ---------------------------------------------------------

append XSCHEM_LIBRARY_PATH :$lazuli_xschem

lappend auto_path [file join [file dirname $lazuli_xschem] tcl]
package require lazuli

# Print the Tcl error of a failed tcleval() attribute, because xschem
# otherwise writes a bare ? in its place without saying why.
set debug_tcleval 1

# Sensor sizes, written by sizing/size.py through make. Benches of the
# primitives need none, so a missing file is left for the lookups to
# report.
set lazuli_sizes [file join [file dirname $lazuli_xschem] build sizing sizes.tcl]
if {[file exists $lazuli_sizes]} {
    source $lazuli_sizes
}
