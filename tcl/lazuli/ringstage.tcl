# ----------------------------------------------------------------------
# ringstage.tcl  current-starved pseudo-differential ring stage
# ----------------------------------------------------------------------

namespace eval lazuli::ringstage {}

lazuli::param::define ringstage {
    {wn        real {} min 0.15 max 10.0 grid 0.01}
    {wp        real {} min 0.15 max 10.0 grid 0.01}
    {l         real {} min 0.13 max 10.0 grid 0.01}
    {wc        real {} min 0.15 max 10.0 grid 0.01}
    {lc        real {} min 0.13 max 10.0 grid 0.01}
    {fingers   int  2  min 2 max 16}
    {coupling  int  2  min 2 max 16}
}

# ---- parameters -------------------------------------------------------

proc lazuli::ringstage::check {arguments} {
    set p [lazuli::param::parse ringstage $arguments]
    foreach {key length} {wn l wp l wc lc} {
        set problem [lazuli::kit::mos_refused [dict get $p $key] [dict get $p $length]]
        if {$problem ne ""} {
            lazuli::param::fail ringstage "parameter $key = [dict get $p $key]\
                with $length = [dict get $p $length]: $problem"
        }
    }
    foreach key {fingers coupling} {
        set value [dict get $p $key]
        if {$value % 2 != 0} {
            lazuli::param::fail ringstage "parameter $key = $value is odd,\
                and each device's fingers lie in pairs about the row's centre"
        }
    }
    return $p
}

proc lazuli::ringstage::name {p} {
    set name ringstage_wn[lazuli::param::tag [dict get $p wn]]
    append name _wp[lazuli::param::tag [dict get $p wp]]
    append name _l[lazuli::param::tag [dict get $p l]]
    append name _wc[lazuli::param::tag [dict get $p wc]]
    append name _lc[lazuli::param::tag [dict get $p lc]]
    append name _f[dict get $p fingers]
    append name _c[dict get $p coupling]
    return $name
}

proc lazuli::ringstage::ports {p} {
    return {INP INN OUTP OUTN VS VDD VSS}
}

# ---- circuit -----------------------------------------------------------

# Inverter P takes INP to OUTP and inverter N takes INN to OUTN, both
# powered from the starved node VS. Each transmission gate, always on,
# joins one inverter's input to the other's output, which carries the same
# phase in differential operation and the opposite one in common mode, so
# the stage passes differential signals and damps common-mode ones. The
# gates see the whole supply while the inverters run from VS, so their
# own width wc and length lc must keep them weak against the starved
# inverters, or a ring rests at one DC level at low current.
proc lazuli::ringstage::devices {p} {
    set wn [dict get $p wn]
    set wp [dict get $p wp]
    set l [dict get $p l]
    set wc [dict get $p wc]
    set lc [dict get $p lc]
    set m [dict get $p fingers]
    set c [dict get $p coupling]
    return [list \
        [list MNP nmos OUTP INP VSS  $wn $l $m] \
        [list MNN nmos OUTN INN VSS  $wn $l $m] \
        [list MPP pmos OUTP INP VS   $wp $l $m] \
        [list MPN pmos OUTN INN VS   $wp $l $m] \
        [list TNP nmos OUTN VDD INP  $wc $lc $c] \
        [list TNN nmos OUTP VDD INN  $wc $lc $c] \
        [list TPP pmos OUTN VSS INP  $wc $lc $c] \
        [list TPN pmos OUTP VSS INN  $wc $lc $c]]
}

proc lazuli::ringstage::order {p type} {
    set m [dict get $p fingers]
    set c [dict get $p coupling]
    set names [expr {$type eq "nmos" ? {MNP MNN TNP TNN} : {MPP MPN TPP TPN}}]
    return [lmap index [lazuli::cmos::centroid_order [list $m $m $c $c]] {
        lindex $names $index
    }]
}

# ---- views -------------------------------------------------------------

proc lazuli::ringstage::spice {p} {
    return [lazuli::spice::subckt [name $p] [ports $p] \
        [lazuli::cmos::spice_lines [devices $p]] \
        "lazuli ringstage [lazuli::spice::params_line $p]"]
}

proc lazuli::ringstage::groups {p} {
    set m [dict get $p fingers]
    set c [dict get $p coupling]
    set groups {}
    foreach type {nmos pmos} source {VSS VS} w [list [dict get $p wn] [dict get $p wp]] {
        lappend groups [lazuli::cmos::group $type $type $w [dict get $p l] [list \
            [list P $m [list OUTP $source]] [list N $m [list OUTN $source]]]]
        lappend groups [lazuli::cmos::group ${type}_coupling $type [dict get $p wc] \
            [dict get $p lc] [list [list TP $c {INP OUTN}] [list TN $c {INN OUTP}]]]
    }
    return [lazuli::views::json [dict create cell [name $p] groups $groups rings {}]]
}

# ---- drawing -----------------------------------------------------------

# Tracks of one phase lie side by side, and a quiet net or an empty level
# parts them from the other phase, which would otherwise double their
# capacitance to each other.
proc lazuli::ringstage::rows {p} {
    set devices [devices $p]
    return [dict create \
        nmos  [lazuli::cmos::row $devices nmos [order $p nmos]] \
        pmos  [lazuli::cmos::row $devices pmos [order $p pmos]] \
        order {INP OUTN - VDD VSS VS - OUTP INN} \
        quiet {VDD VSS VS}]
}

proc lazuli::ringstage::draw {p} {
    lazuli::cmos::draw [rows $p] [ports $p]
}

# ---- generator ---------------------------------------------------------

proc lazuli::ringstage {args} {
    return [lazuli::cell::generate ringstage $args]
}
