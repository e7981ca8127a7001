# ----------------------------------------------------------------------
# lib.tcl  registry of the sizes that the build draws
# ----------------------------------------------------------------------

namespace eval lazuli::lib {
    variable sizes {}
}

proc lazuli::lib::size {generator label parameters} {
    variable sizes
    lappend sizes [list $generator $label $parameters]
}

proc lazuli::lib::load {folder} {
    foreach path [lsort [glob -nocomplain -directory $folder *.tcl]] {
        uplevel #0 [list source $path]
    }
}

# One record a size: name generator label parameters.
proc lazuli::lib::cells {} {
    variable sizes
    set result {}
    foreach size $sizes {
        lassign $size generator label parameters
        set p [lazuli::${generator}::check $parameters]
        lappend result [list [lazuli::${generator}::name $p] $generator $label $parameters]
    }
    return $result
}

proc lazuli::lib::find {name} {
    foreach record [cells] {
        if {[lindex $record 0] eq $name} {return $record}
    }
    error "lazuli: no size in lib/ draws the cell $name"
}
