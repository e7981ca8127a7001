# ----------------------------------------------------------------------
# preamp.tcl  inverter-pair preamplifier and cross-coupled latch
# ----------------------------------------------------------------------

namespace eval lazuli::preamp {}

lazuli::param::define preamp {
    {wn       real {} min 0.15 max 10.0 grid 0.01}
    {wp       real {} min 0.15 max 10.0 grid 0.01}
    {l        real {} min 0.13 max 10.0 grid 0.01}
    {fingers  int  2  min 2 max 16}
    {enable   bool 0}
    {cross    bool 0}
}

# ---- parameters -------------------------------------------------------

proc lazuli::preamp::check {arguments} {
    set p [lazuli::param::parse preamp $arguments]
    foreach key {wn wp} {
        set problem [lazuli::kit::mos_refused [dict get $p $key] [dict get $p l]]
        if {$problem ne ""} {
            lazuli::param::fail preamp "parameter $key = [dict get $p $key] with\
                l = [dict get $p l]: $problem"
        }
    }
    set fingers [dict get $p fingers]
    if {$fingers % 2 != 0} {
        lazuli::param::fail preamp "parameter fingers = $fingers is odd, and\
            the two inverters' fingers alternate in pairs (ABBA) about one\
            centre"
    }
    return $p
}

proc lazuli::preamp::name {p} {
    set name preamp_wn[lazuli::param::tag [dict get $p wn]]
    append name _wp[lazuli::param::tag [dict get $p wp]]
    append name _l[lazuli::param::tag [dict get $p l]]
    append name _f[dict get $p fingers]
    if {[dict get $p enable]} {append name _en}
    if {[dict get $p cross]} {append name _latch}
    return $name
}

proc lazuli::preamp::ports {p} {
    set ports {}
    if {![dict get $p cross]} {lappend ports INP INN}
    lappend ports OUTP OUTN
    if {[dict get $p enable]} {lappend ports EN ENB}
    return [concat $ports VDD VSS]
}

# ---- symbol ------------------------------------------------------------

# Nets of the symbol's pins INP INN OUTP OUTN EN ENB VDD VSS, cut to the
# cell's ports. Inside tcleval xschem gives each net as ?1 NET, and the
# marks are dropped here. A pin that the cell lacks must be left
# unconnected, where xschem names its net netN, because it is dropped.
proc lazuli::preamp::pins {words enable cross} {
    set symbol_pins {INP INN OUTP OUTN EN ENB VDD VSS}
    set nets [lazuli::views::symbol_nets preamp $words]
    if {[llength $nets] != [llength $symbol_pins]} {
        error "preamp: symbol nets '$nets' do not fit the pins\
            [join $symbol_pins {, }]"
    }
    foreach {name value} [list enable $enable cross $cross] {
        if {$value ni {0 1}} {
            error "preamp: parameter $name = '$value' is not 0 or 1"
        }
    }

    set ports [ports [dict create enable $enable cross $cross]]
    set kept {}
    foreach pin $symbol_pins net $nets {
        if {$pin in $ports} {
            lappend kept $net
        } elseif {![regexp {^net[0-9]+$} $net]} {
            error "preamp: pin $pin is wired to $net, but a preamp with\
                enable = $enable and cross = $cross has no port $pin"
        }
    }
    return $kept
}

# ---- circuit -----------------------------------------------------------

# Inverter A drives OUTN and inverter B drives OUTP. Cross-coupled, each
# takes the other's output as its input. The enable devices cut both
# sources from the rails.
proc lazuli::preamp::devices {p} {
    set wn [dict get $p wn]
    set wp [dict get $p wp]
    set l [dict get $p l]
    set m [dict get $p fingers]
    if {[dict get $p cross]} {
        set in_a OUTP
        set in_b OUTN
    } else {
        set in_a INP
        set in_b INN
    }
    set enable [dict get $p enable]
    set sn [expr {$enable ? "SN" : "VSS"}]
    set sp [expr {$enable ? "SP" : "VDD"}]
    set devices [list \
        [list MNA nmos OUTN $in_a $sn $wn $l $m] \
        [list MNB nmos OUTP $in_b $sn $wn $l $m] \
        [list MPA pmos OUTN $in_a $sp $wp $l $m] \
        [list MPB pmos OUTP $in_b $sp $wp $l $m]]
    if {$enable} {
        lappend devices [list MNE nmos SN EN VSS $wn $l $m] \
            [list MPE pmos SP ENB VDD $wp $l $m]
    }
    return $devices
}

# Fingers of A and B alternate in pairs about the row's centre, and the
# enable fingers take both ends, half at each.
proc lazuli::preamp::order {p type} {
    set m [dict get $p fingers]
    set names [expr {$type eq "nmos" ? {MNA MNB MNE} : {MPA MPB MPE}}]
    set middle [lmap index [lazuli::cmos::centroid_order [list $m $m]] {
        lindex $names $index
    }]
    if {![dict get $p enable]} {return $middle}
    set end [lrepeat [expr {$m / 2}] [lindex $names 2]]
    return [concat $end $middle $end]
}

# ---- views -------------------------------------------------------------

proc lazuli::preamp::spice {p} {
    return [lazuli::spice::subckt [name $p] [ports $p] \
        [lazuli::cmos::spice_lines [devices $p]] \
        "lazuli preamp [lazuli::spice::params_line $p]"]
}

# Each member is named by its drain and source, which tell the two halves
# of a latch apart where the gate nets would not.
proc lazuli::preamp::groups {p} {
    set m [dict get $p fingers]
    set sn [expr {[dict get $p enable] ? "SN" : "VSS"}]
    set sp [expr {[dict get $p enable] ? "SP" : "VDD"}]
    set groups {}
    foreach type {nmos pmos} source [list $sn $sp] w [list [dict get $p wn] [dict get $p wp]] \
            gate {EN ENB} {
        set members [list [list A $m [list OUTN $source]] [list B $m [list OUTP $source]]]
        if {[dict get $p enable]} {lappend members [list E $m [list $gate]]}
        lappend groups [lazuli::cmos::group $type $type $w [dict get $p l] $members]
    }
    return [lazuli::views::json [dict create cell [name $p] groups $groups rings {}]]
}

# ---- drawing -----------------------------------------------------------

proc lazuli::preamp::rows {p} {
    set devices [devices $p]
    return [dict create \
        nmos [lazuli::cmos::row $devices nmos [order $p nmos]] \
        pmos [lazuli::cmos::row $devices pmos [order $p pmos]]]
}

proc lazuli::preamp::draw {p} {
    lazuli::cmos::draw [rows $p] [ports $p]
}

# ---- generator ---------------------------------------------------------

proc lazuli::preamp {args} {
    return [lazuli::cell::generate preamp $args]
}
