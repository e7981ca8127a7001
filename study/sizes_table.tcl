# ----------------------------------------------------------------------
# sizes_table.tcl  lib/ lines and table of a study's resistor pairs
# ----------------------------------------------------------------------

# Prints lib/ lines, one a size, then a line "# table" and a table of
# tag, cell and requested ohms. Each entry is {parameters ohms}.
proc print_sizes {sizes} {
    set rows {}
    foreach size $sizes {
        lassign $size parameters ohms
        set tag s[llength $rows]
        puts "lazuli::lib::size respair $tag {$parameters}"
        set p [lazuli::respair::check $parameters]
        lappend rows [list $tag [lazuli::respair::name $p] $ohms]
    }
    puts "# table"
    foreach row $rows {puts $row}
}
