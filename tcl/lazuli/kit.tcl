# ----------------------------------------------------------------------
# kit.tcl  IHP SG13G2 figures used by the generators
# ----------------------------------------------------------------------

namespace eval lazuli::kit {
    # drawing grid and the largest coordinate a generator takes (um)
    variable grid  0.005
    variable reach 10000.0

    # ---- poly resistors -----------------------------------------------
    # Typical sheet resistance (ohm/sq), width bias dw (um) and head
    # resistance (ohm um) are the kit's model cards. The body is 2 dw wider
    # than drawn, because the subcircuit and the model each add dw once.
    variable resistor [dict create \
        rsil  {rsh    7.0  dw  0.010  rz  4.5  wmin 0.5  lmin 0.5  \
               pitch_space 0.18  head 0.35  ring_space 0.48} \
        rppd  {rsh  260.0  dw  0.006  rz 35.0  wmin 0.5  lmin 0.5  \
               pitch_space 0.48  head 0.43  ring_space 0.48} \
        rhigh {rsh 1360.0  dw -0.040  rz 80.0  wmin 0.5  lmin 0.5  \
               pitch_space 0.48  head 0.43  ring_space 0.48} \
    ]

    # An extracted netlist sets postsim, and the model then keeps only
    # (rz - rqrc)/w of each head, because the extraction adds each contact
    # and via cut itself (ohm a cut, Magic's typical figures).
    variable rqrc         4.5
    variable contact_ohms 15.0
    variable via1_ohms    9.0

    # ---- contacts, vias and metal ------------------------------------
    variable contact       0.16
    variable contact_space 0.18
    variable diff_enclose  0.07
    variable metal1_width  0.16
    variable metal1_space  0.18
    variable via1          0.20
    variable metal2_width  0.20
    variable metal2_space  0.21
    variable nwell_enclose 0.31
}

# ---- figures of one resistor type ------------------------------------

proc lazuli::kit::res {type key} {
    variable resistor
    return [dict get $resistor $type $key]
}

# Contact cuts across a head of width w: the poly surround leaves w - 0.14
# for cuts of 0.16 at a space of 0.18.
proc lazuli::kit::head_cuts {w} {
    variable contact
    variable contact_space
    set room [expr {$w - 2.0 * 0.07 + $contact_space}]
    return [expr {max(1, int(floor($room / ($contact + $contact_space) + 1e-9)))}]
}

# Resistance of one head as extracted (ohm): the model's remainder, the
# contact cuts, and the single via that each head of a respair carries.
proc lazuli::kit::head_ohms {type w} {
    variable rqrc
    variable contact_ohms
    variable via1_ohms
    set rz [res $type rz]
    return [expr {($rz - $rqrc) / $w + $contact_ohms / [head_cuts $w] + $via1_ohms}]
}

# Resistance of one straight segment as extracted, at the typical corner
# (ohm), with w and l in um.
proc lazuli::kit::segment_ohms {type w l} {
    set rsh [res $type rsh]
    set dw  [res $type dw]
    return [expr {$rsh * $l / ($w + 2.0 * $dw) + 2.0 * [head_ohms $type $w]}]
}

# Body length (um) that gives one segment the resistance ohms.
proc lazuli::kit::segment_length {type w ohms} {
    set rsh [res $type rsh]
    set dw  [res $type dw]
    return [expr {($ohms - 2.0 * [head_ohms $type $w]) * ($w + 2.0 * $dw) / $rsh}]
}

# ---- grid ------------------------------------------------------------

proc lazuli::kit::snap {value {step 0}} {
    variable grid
    if {$step == 0} {set step $grid}
    return [expr {round($value / $step) * $step}]
}

proc lazuli::kit::on_grid {value {step 0}} {
    variable grid
    if {$step == 0} {set step $grid}
    set units [expr {$value / $step}]
    return [expr {abs($units - round($units)) < 1e-6}]
}

# ---- MOS rows ----------------------------------------------------------
# Figures of the kit's Magic generator for sg13_lv_pmos with topc 1,
# botc 0 and no vias, measured from its lower left corner (the n-well
# edge). Below 0.30 um the diffusion widens to a 0.30 um dogbone at each
# contact, which moves the contacts out from the gate and the gate contact
# up.
proc lazuli::kit::mos_frame {w l nf} {
    set small [expr {$w < 0.30 - 1e-9}]
    set gate_to_contact [expr {$small ? 0.22 : 0.19}]
    set gate_to_poly 0.22
    if {$l < 0.30 - 1e-9} {
        if {$small} {set gate_to_poly [expr {$gate_to_poly + (0.30 - $w) / 2.0}]}
    } elseif {$w < 0.16 - 1e-9} {
        set gate_to_poly [expr {$gate_to_poly + 0.01}]
    }
    set pitch [expr {$l + 2.0 * $gate_to_contact}]
    set centre [expr {0.31 + max($w, 0.30) / 2.0}]
    set column_half [expr {max(0.08, $w / 2.0 - 0.07)}]
    set gate_y [expr {$centre + $w / 2.0 + $gate_to_poly}]
    return [dict create \
        pitch        $pitch \
        first        0.46 \
        gate_offset  [expr {$gate_to_contact + $l / 2.0}] \
        column_low   [expr {$centre - $column_half}] \
        column_high  [expr {$centre + $column_half}] \
        gate_y       $gate_y \
        pad_half     [expr {max(0.13, ($l - 0.04) / 2.0)}] \
        poly_high    [expr {$gate_y + 0.15}] \
        width        [expr {0.92 + $nf * $pitch}] \
        height       [expr {$gate_y + 0.15}]]
}
