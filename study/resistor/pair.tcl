# ----------------------------------------------------------------------
# pair.tcl  60 kOhm pairs of each resistor type, from respair
# ----------------------------------------------------------------------

set top [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $top tcl]
package require lazuli
lazuli::lib::load [file join $top lib]

set ohms  60000
set width 0.5

# ---- outline ----------------------------------------------------------

proc outline {p} {
    if {![dict get $p guard]} {
        error "pair.tcl: the outline of a pair without its ring is not known here"
    }
    lassign [lazuli::guardring::extent [lazuli::respair::ring $p]] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# ---- segment count ----------------------------------------------------

# The even count whose outline comes closest to a square, among those
# the parameter check accepts.
proc squarest {type} {
    set best {}
    for {set nseg 2} {$nseg <= 200} {incr nseg 2} {
        set arguments [list type $type r $::ohms w $::width nseg $nseg pattern centroid]
        if {[catch {lazuli::respair::check $arguments} p]} continue
        lassign [outline $p] wide tall
        set skew [expr {abs(log($wide / $tall))}]
        if {$best eq {} || $skew < [lindex $best 0]} {
            set best [list $skew $p]
        }
    }
    if {$best eq {}} {
        error "pair.tcl: respair accepts no $::ohms ohm $type pair $::width um wide"
    }
    return [lindex $best 1]
}

proc lib_size {generator label} {
    foreach record [lazuli::lib::cells] {
        lassign $record name kind size parameters
        if {$kind eq $generator && $size eq $label} {
            return [lazuli::${generator}::check $parameters]
        }
    }
    error "pair.tcl: lib/ holds no $generator size labelled $label"
}

# ---- chain ends -------------------------------------------------------

# Subcircuit nodes at the bottom and top head of every column, in column
# order; the dummies' heads lie on SUB, or on DUMMYL and DUMMYR.
proc column_nodes {p} {
    set guard [dict get $p guard]
    set nodes [lrepeat [llength [lazuli::respair::columns $p]] {}]
    lset nodes 0 [lrepeat 2 [expr {$guard ? "SUB" : "DUMMYL"}]]
    lset nodes end [lrepeat 2 [expr {$guard ? "SUB" : "DUMMYR"}]]
    foreach which {A B} {
        foreach segment [lazuli::respair::segments $p $which] {
            lassign $segment column plus minus end
            lset nodes $column [expr {$end eq "bottom" ? [list $plus $minus] \
                                                       : [list $minus $plus]}]
        }
    }
    return $nodes
}

# ---- capacitors ---------------------------------------------------------

# The PPF capacitor pair of lib/, its subcircuit and the capacitance of
# each capacitor on the kit's cmim card.
proc capacitors {out} {
    set p [lib_size cappair ppf]
    set channel [open $out w]
    puts -nonewline $channel [lazuli::cappair::spice $p]
    close $channel
    set side [lazuli::cappair::side $p]
    puts "cap_cell   [lazuli::cappair::name $p]"
    puts "cap_netlist $out"
    puts "cap_ff     [expr {[lazuli::cappair::units $p] * [lazuli::kit::cmim_ff $side $side]}]"
}

# ---- main -------------------------------------------------------------

lassign $argv what out
if {$out eq ""} {
    puts stderr "usage: pair.tcl TYPE OUT"
    exit 1
}
switch -- $what {
    ppf - bias          {set p [lib_size respair $what]}
    rsil - rppd - rhigh {set p [squarest $what]}
    default {
        puts stderr "pair.tcl: unknown type $what (known: rsil rppd rhigh ppf bias)"
        exit 1
    }
}

set channel [open $out w]
puts -nonewline $channel [lazuli::respair::spice $p]
close $channel

lassign [outline $p] wide tall
puts "cell       [lazuli::respair::name $p]"
puts "type       [dict get $p type]"
puts "w          [dict get $p w]"
puts "nseg       [dict get $p nseg]"
puts "l          [lazuli::respair::segment_length $p]"
puts "space      [lazuli::kit::res [dict get $p type] pitch_space]"
puts [format "width_um   %.4f" $wide]
puts [format "height_um  %.4f" $tall]
puts [format "area_um2   %.4f" [expr {$wide * $tall}]]
puts "columns    [lazuli::respair::columns $p]"
set index 0
foreach pair [column_nodes $p] {
    puts "ends       $index [join $pair { }]"
    incr index
}
if {$what eq "ppf"} {
    capacitors [file rootname $out]_capacitors.spice
}
