# ----------------------------------------------------------------------
# sizes.tcl  sensor sizes from the sizing code, read by the schematics
# ----------------------------------------------------------------------

namespace eval lazuli::sizes {
    variable cells  [dict create]
    variable values [dict create]
}

# ---- records written by sizing/size.py --------------------------------

proc lazuli::sizes::cell {generator role parameters} {
    variable cells
    if {[dict exists $cells $role]} {
        error "sizes: role $role is sized twice"
    }
    set p [lazuli::${generator}::check $parameters]
    dict set cells $role [list $generator $p]
}

proc lazuli::sizes::value {name number} {
    variable values
    if {[dict exists $values $name]} {
        error "sizes: value $name is given twice"
    }
    if {![string is double -strict $number]} {
        error "sizes: value $name = '$number' is not a number"
    }
    dict set values $name $number
}

# One record a sized cell: name generator role parameters.
proc lazuli::sizes::cells {} {
    variable cells
    set result {}
    dict for {role record} $cells {
        lassign $record generator p
        lappend result [list [lazuli::${generator}::name $p] $generator $role $p]
    }
    return $result
}

# ---- lookups from schematic attributes --------------------------------

# A parameter of a sized cell (role and key) or a lone value (name only).
proc lazuli::size {args} {
    variable ::lazuli::sizes::cells
    variable ::lazuli::sizes::values
    if {![dict size $cells] && ![dict size $values]} {
        error "sizes: none are loaded; make writes build/sizing/sizes.tcl"
    }
    switch -- [llength $args] {
        1 {
            set name [lindex $args 0]
            if {![dict exists $values $name]} {
                error "sizes: no value $name"
            }
            return [dict get $values $name]
        }
        2 {
            lassign $args role key
            if {![dict exists $cells $role]} {
                error "sizes: no sized cell $role"
            }
            set p [lindex [dict get $cells $role] 1]
            if {![dict exists $p $key]} {
                error "sizes: cell $role has no parameter $key"
            }
            return [dict get $p $key]
        }
        default {
            error "sizes: lazuli::size takes a value name, or a role and a key"
        }
    }
}

# The multiplier of an instance, left out of the netlist when it is 1.
proc lazuli::views::multiplier {m} {
    if {![string is integer -strict $m] || $m < 1} {
        error "multiplier '$m' is not a whole number above 0"
    }
    if {$m == 1} {return ""}
    return "m=$m"
}
