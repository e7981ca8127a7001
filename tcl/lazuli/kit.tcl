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
    # Metal1 and Metal2 sheet resistance (ohm/sq), Magic's typical figures
    variable metal1_ohms  0.110
    variable metal2_ohms  0.088
    # A head's contacts sit under a Metal1 strip 0.16 um tall, which
    # carries their current sideways to a stub 0.3 um wide at its middle.
    # Magic's extraction gives that strip 0.0448 ohm for each um of head
    # width beyond 0.38 um: the fit through the ports of one-segment rsil
    # and rppd pairs 2 and 10 um wide, which the eight other widths from
    # 0.5 to 7.5 um meet within 0.018 ohm (document of the generator
    # cells, section 2.2, Head strip).
    variable head_spread    0.0448
    variable head_spread_w0 0.38

    # ---- contacts, vias and metal ------------------------------------
    variable contact       0.16
    variable contact_space 0.18
    variable diff_enclose  0.07
    variable metal1_width  0.16
    variable metal1_space  0.18
    variable metal1_wide   0.22
    variable via1          0.20
    variable metal2_width  0.20
    variable metal2_space  0.21
    variable nwell_enclose 0.31
    # Magic's GDS output grows a p+ diffusion by the kit's pSD enclosure
    variable psd_enclose   0.03

    # ---- MIM capacitor --------------------------------------------------
    # Area and edge capacitance of the kit's cmim model card (fF/um2,
    # fF/um of perimeter), and the plate geometry of its Magic generator:
    # Metal5 reaches 0.6 um past the MIM, and the TopMetal1 patch over the
    # Vmim cuts stops 0.2 um inside it. Magic's extraction adds the fringe
    # from the patch's edge down to the Metal5 margin between the plates,
    # 0.021 fF/um of patch edge on the cappair cells of lib/.
    variable cmim_area      1.5
    variable cmim_perimeter 0.04
    variable cmim_fringe    0.021
    variable cmim_bottom    0.6
    variable cmim_inset     0.2
    variable cmim_max       30.0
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
# contact cuts, the Metal1 strip over them, and the single via that each
# head of a respair carries.
proc lazuli::kit::head_ohms {type w} {
    variable rqrc
    variable contact_ohms
    variable via1_ohms
    variable head_spread
    variable head_spread_w0
    set rz [res $type rz]
    set strip [expr {$head_spread * max(0.0, $w - $head_spread_w0)}]
    return [expr {($rz - $rqrc) / $w + $contact_ohms / [head_cuts $w] + $strip + $via1_ohms}]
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

# ---- MIM capacitor --------------------------------------------------

# Capacitance of one w by l MIM at the typical corner, as the model card
# gives it (fF).
proc lazuli::kit::cmim_ff {w l} {
    variable cmim_area
    variable cmim_perimeter
    return [expr {$cmim_area * $w * $l + 2.0 * $cmim_perimeter * ($w + $l)}]
}

# Capacitance of one square MIM unit of side s as extracted: the model
# and the fringe of its TopMetal1 patch (fF).
proc lazuli::kit::cmim_unit_ff {s} {
    variable cmim_fringe
    variable cmim_inset
    set edge [expr {4.0 * ($s - 2.0 * $cmim_inset)}]
    return [expr {[cmim_ff $s $s] + $cmim_fringe * $edge}]
}

# Side of the square unit that gives ff as extracted (um).
proc lazuli::kit::cmim_side {ff} {
    variable cmim_area
    variable cmim_perimeter
    variable cmim_fringe
    variable cmim_inset
    set b [expr {4.0 * ($cmim_perimeter + $cmim_fringe)}]
    set c [expr {-$ff - 8.0 * $cmim_fringe * $cmim_inset}]
    return [expr {(-$b + sqrt($b * $b - 4.0 * $cmim_area * $c)) / (2.0 * $cmim_area)}]
}

# ---- grid ------------------------------------------------------------

# The nearest multiple of step (the drawing grid unless given), as the
# double nearest its decimal: whole steps divided by the steps in one um,
# so that 144.92 comes back as 144.92 and not 144.92000000000002. A step
# must divide one um.
proc lazuli::kit::snap {value {step 0}} {
    variable grid
    if {$step == 0} {set step $grid}
    set per [expr {round(1.0 / $step)}]
    if {abs($per * $step - 1.0) > 1e-9} {
        error "lazuli: snap step $step does not divide one um"
    }
    return [expr {round($value / $step) / double($per)}]
}

proc lazuli::kit::on_grid {value {step 0}} {
    variable grid
    if {$step == 0} {set step $grid}
    set units [expr {$value / $step}]
    return [expr {abs($units - round($units)) < 1e-6}]
}

# ---- MOS rows ----------------------------------------------------------

# Distances of the kit's generator from a gate's edge to its contact
# columns and from the diffusion's edge to the gate contact's centre. A
# diffusion below 0.30 um widens to a 0.30 um dogbone at each contact.
proc lazuli::kit::mos_spacing {w l} {
    set small [expr {$w < 0.30 - 1e-9}]
    set gate_to_contact [expr {$small ? 0.22 : 0.19}]
    set gate_to_poly 0.22
    if {$l < 0.30 - 1e-9} {
        if {$small} {set gate_to_poly [expr {$gate_to_poly + (0.30 - $w) / 2.0}]}
    } elseif {$w < 0.16 - 1e-9} {
        set gate_to_poly [expr {$gate_to_poly + 0.01}]
    }
    return [list $gate_to_contact $gate_to_poly]
}

# Figures of the kit's Magic generator for sg13_lv_pmos with topc 1,
# botc 0 and no vias, measured from its lower left corner (the n-well
# edge). Below 0.30 um the diffusion widens to a 0.30 um dogbone at each
# contact, which moves the contacts out from the gate and the gate contact
# up. A narrow finger of 0.30 um or longer ends at its n-well, 0.31 um
# above the diffusion, rather than at the gate contact.
proc lazuli::kit::mos_frame {w l nf} {
    lassign [mos_spacing $w $l] gate_to_contact gate_to_poly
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
        height       [expr {max($gate_y + 0.15, $centre + max($w, 0.30) / 2.0 + 0.31)}]]
}

# Figures of one sg13_lv_nmos or sg13_lv_pmos finger (nf 1, no vias) from
# the kit's Magic generator, measured from its lower left corner. An NMOS
# carries its gate contact on top (topc 1), a PMOS below (botc 1), so that
# both face the space between the rows. The PMOS corner is the n-well edge.
proc lazuli::kit::mos_unit {type w l} {
    lassign [mos_spacing $w $l] gate_to_contact gate_to_poly
    set pitch [expr {$l + 2.0 * $gate_to_contact}]
    set column_half [expr {max(0.08, $w / 2.0 - 0.07)}]
    if {$type eq "nmos"} {
        set first 0.15
        set width [expr {0.30 + $pitch}]
        set centre [expr {0.18 + $w / 2.0}]
        set gate_y [expr {$centre + $w / 2.0 + $gate_to_poly}]
        set height [expr {$gate_y + 0.15}]
        set diffusion_low  [expr {$centre - max($w, 0.30) / 2.0}]
        set diffusion_high [expr {$centre + max($w, 0.30) / 2.0}]
    } elseif {$type eq "pmos"} {
        set first 0.46
        set width [expr {0.92 + $pitch}]
        # the n-well reaches 0.31 um below the diffusion, and where that
        # passes the gate contact's poly the whole finger moves up
        set lift [expr {max(0.0, 0.31 - (0.15 + $gate_to_poly + $w / 2.0 - max($w, 0.30) / 2.0))}]
        set gate_y [expr {0.15 + $lift}]
        set centre [expr {$gate_y + $gate_to_poly + $w / 2.0}]
        set diffusion_low  [expr {$centre - max($w, 0.30) / 2.0}]
        set diffusion_high [expr {$centre + max($w, 0.30) / 2.0}]
        set height [expr {$diffusion_high + 0.31}]
    } else {
        error "lazuli: unknown MOS type $type"
    }
    return [dict create \
        pitch          $pitch \
        first          $first \
        gate_x         [expr {$first + $gate_to_contact + $l / 2.0}] \
        column_low     [expr {$centre - $column_half}] \
        column_high    [expr {$centre + $column_half}] \
        diffusion_low  $diffusion_low \
        diffusion_high $diffusion_high \
        gate_y         $gate_y \
        pad_half       [expr {max(0.13, ($l - 0.04) / 2.0)}] \
        width          $width \
        height         $height]
}

# The kit's generator draws a finger of w 0.16 um and l 0.30 um or longer
# with its gate contact's Metal1 closer than 0.18 um to the contact
# columns (M1.b), so a generator refuses that finger.
proc lazuli::kit::mos_refused {w l} {
    if {abs($w - 0.16) < 1e-6 && $l >= 0.30 - 1e-9} {
        return "the kit's generator draws a finger of w 0.16 um with l of\
            0.3 um or more against M1.b"
    }
    return ""
}
