# ----------------------------------------------------------------------
# common.tcl  helpers of the geometry check's drawn cases
# ----------------------------------------------------------------------

set top [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $top tcl]
package require lazuli
set lazuli::views::outdir [pwd]

proc um {value} {
    return [format %.3fum $value]
}

# Writes a description under its own file name, so that one layout can
# carry several descriptions.
proc describe {file record} {
    set path [file join $lazuli::views::outdir groups $file.json]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [lazuli::views::json $record]
    close $channel
}

proc group {name device pattern w l members {dummy_units 0} {dummy_nets {}}} {
    return [dict create name $name device $device pattern $pattern w $w l $l \
        members $members dummies [dict create units $dummy_units nets $dummy_nets]]
}

proc member {name units nets} {
    return [dict create name $name units $units nets $nets]
}

# Moves the paint and labels inside a box by a distance in one
# direction (n, s, e or w), stretching whatever crosses the box's edges.
proc stretch {direction x1 y1 x2 y2 distance} {
    magic::box values [um $x1] [um $y1] [um $x2] [um $y2]
    magic::select area
    magic::stretch $direction [um $distance]
    magic::select clear
}

# Runs the drawing of one case. An error is printed and fails the
# script, and the other cases still run.
proc case {name body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "case $name: $message"
        set ::failed 1
    }
}
set failed 0

# Ends the script. The runner looks for the line, because Magic exits 0
# when a script stops with an error of its own.
proc finish {} {
    puts "cases drawn"
    exit $::failed
}
