# ----------------------------------------------------------------------
# cell.tcl  cell creation, flattening and GDS output in Magic
# ----------------------------------------------------------------------

namespace eval lazuli::cell {
    variable count 0
}

proc lazuli::cell::instance_name {type} {
    variable count
    incr count
    return ${type}_$count
}

proc lazuli::cell::exists {name} {
    return [expr {[lsearch -exact [magic::cellname list allcells] $name] >= 0}]
}

# Draws body into a scratch cell and flattens it into name. On any error
# the scratch cell and its subcells are deleted and nothing is written.
proc lazuli::cell::make {name body} {
    if {[exists $name]} {
        error "lazuli: cell $name exists already"
    }
    set scratch ${name}__draw
    set lazuli::dev::current $name
    dict unset lazuli::dev::extra $name
    magic::load $scratch -silent
    magic::box values 0 0 0 0
    set failed [catch {uplevel #0 $body} message options]
    set children [magic::cellname list children $scratch]
    if {!$failed} {
        magic::select top cell
        set failed [catch {magic::flatten $name} message options]
    }
    magic::load $name -silent
    foreach cell [concat [list $scratch] $children] {
        discard $cell
    }
    set lazuli::dev::current ""
    if {$failed} {
        discard $name
        return -options $options $message
    }
    return $name
}

# Deletes a cell, and the marker boxes kept for its GDS.
proc lazuli::cell::discard {name} {
    if {[exists $name]} {magic::cellname delete $name}
    dict unset lazuli::dev::extra $name
}

# Runs the view writer of a finished cell, and discards the cell when the
# writer stops.
proc lazuli::cell::views {name script} {
    if {[catch {uplevel 1 $script} message options]} {
        discard $name
        return -options $options $message
    }
}

# Checks the parameters of one generator, draws its cell and writes its
# views, and returns the cell's name.
proc lazuli::cell::generate {generator arguments} {
    set p [lazuli::${generator}::check $arguments]
    set name [lazuli::${generator}::name $p]
    make $name [list lazuli::${generator}::draw $p]
    views $name {
        lazuli::views::write $name \
            spice [lazuli::${generator}::spice $p] \
            json  [lazuli::${generator}::groups $p]
    }
    return $name
}

proc lazuli::cell::write_gds {name} {
    set path [file join $lazuli::views::outdir gds $name.gds]
    file mkdir [file dirname $path]
    magic::load $name -silent
    set failed [catch {
        magic::gds write $path.partial
        set boxes [lazuli::dev::extra_boxes $name]
        if {[llength $boxes]} {
            exec [python] [file join $lazuli::root gds_extra.py] $path.partial \
                $name {*}[concat {*}$boxes]
        }
    } message options]
    if {$failed} {
        file delete -force $path.partial
        return -options $options $message
    }
    file rename -force $path.partial $path
    return $path
}

# A Python that has the klayout module.
proc lazuli::cell::python {} {
    global env
    if {[info exists env(PYTHON_EXE)]} {return $env(PYTHON_EXE)}
    return python3
}
