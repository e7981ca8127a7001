# ----------------------------------------------------------------------
# build.tcl  draws one cell of lib/ in Magic
# ----------------------------------------------------------------------

set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]

if {[catch {
    package require lazuli
    lazuli::lib::load [file join $top lib]
    set lazuli::views::outdir [file normalize $env(LAZULI_OUT)]
    lassign [lazuli::lib::find $env(LAZULI_CELL)] name generator label parameters
    lazuli::$generator {*}$parameters
    lazuli::cell::write_gds $name
} message]} {
    puts stderr "build: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
