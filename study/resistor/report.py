# ----------------------------------------------------------------------
# report.py  doc/resistor_study.rst from the study's figures
# ----------------------------------------------------------------------

# Bounds on the coupling's effect beyond which the generator must change
FREQUENCY_BOUND_PCT = 5.0
COEFFICIENT_BOUND_PCT = 2.0


# The PPF pair of lib/ before it took a run, measured by this script on
# the build of commit 7cf643f on 2026-12-20, when the filter still took a
# 499.8 fF cap_cmim square for each capacitor.
BEFORE = dict(cell="respair_rsil_60k_w0p5_n50_cc", boundaries=50, coupling_ff=313.2,
              body_ff=6.26, schematic_mhz=4.5310, attached_mhz=3.6293, move_pct=-19.90,
              tc_move_pct=-0.02, extracted_pct=-3.84, area_um2=6570.3)


def table(header, rows):
    columns = list(zip(*([header] + rows)))
    widths = [max(len(cell) for cell in column) for column in columns]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines) + "\n"


# A signed figure without a negative zero
def signed(value, digits):
    return f"{round(value, digits) + 0.0:+.{digits}f}"


def heading(text, mark):
    return f"{text}\n{mark * len(text)}\n"


def render(results, run):
    pairs, rows, coupling = results["pairs"], results["rows"], results["coupling"]
    types, corners = results["types"], results["corners"]
    out = []
    out.append(heading("Resistor study", "="))
    out.append(
        "This document is written by ``study/resistor/study.py`` (run "
        f"{run['commit']}, {run['date']}, {run['machine']}, {run['minutes']:.1f} CPU minutes "
        f"with {run['jobs']} workers). Every figure below comes from that run. The script is "
        "edited, not this file.\n")

    # ---- pairs
    out.append(heading("1 Pairs compared", "-"))
    out.append(
        "Each type is compared as the 60 kΩ pair that respair draws at the kit's smallest "
        "width, 0.5 µm, because the narrowest resistor gives the smallest pair and a mismatch "
        "between A and B that does not change with temperature is removed by the two-point "
        "trim. The rsil pair is the PPF pair of ``lib/respair.tcl``. The rppd and rhigh pairs "
        "take the even segment count whose outline comes closest to a square. Each resistor "
        "is measured as the generator's subcircuit writes it (its segments with their heads, "
        "without the Metal1 and Metal2 wiring that only the extraction holds). The area is "
        "the generator's outline arithmetic (the guard ring's extent grown by the pSD "
        "enclosure). For the PPF cell it gives "
        f"{pairs['rsil']['area_um2']:.2f} µm² against {results['signed']:.2f} µm² of "
        "``area_um2`` in the sign-off run of the same build.\n")
    body = [[name, pairs[name]["cell"], f"{pairs[name]['w']:g}", f"{pairs[name]['nseg']:g}",
             f"{pairs[name]['l']:.2f}", f"{pairs[name]['area_um2']:.1f}"] for name in types]
    out.append(table(["Type", "Cell", "w (µm)", "Segments", "Segment l (µm)", "Area (µm²)"], body))

    # ---- temperature
    out.append(heading("2 Temperature", "-"))
    out.append(
        "Resistor A of each pair was swept from -40 °C to 85 °C in 5 °C steps at 10 mV. "
        "TC1 and TC2 are the least-squares fit of R(T) = R27 (1 + TC1 (T - 27) + TC2 (T - 27)²) "
        "over the 26 points. The residuals are the largest error left after a two-point trim "
        "at -40 °C and 85 °C and a straight line, for a reading proportional to R (the "
        "period) and for one proportional to 1/R (the frequency), with the temperature where "
        "it falls. The kit's model card gives rsil a TC1 of "
        f"{results['card_tc1'] * 1e6:.0f} ppm/K.\n")
    body = []
    for name in types:
        for corner in corners:
            row = rows[(name, corner)]
            period, period_at = row["period"]
            frequency, frequency_at = row["frequency"]
            body.append([name, corner, f"{row['r0'] / 1e3:.3f}", f"{row['tc1'] * 1e6:.1f}",
                         f"{row['tc2'] * 1e6:.3f}", f"{period:+.3f} at {period_at:g} °C",
                         f"{frequency:+.2f} at {frequency_at:g} °C"])
    out.append(table(["Type", "Corner", "R27 (kΩ)", "TC1 (ppm/K)", "TC2 (ppm/K²)",
                      "Period residual (°C)", "Frequency residual (°C)"], body))
    worst = results["worst"]
    out.append("The worst corner of each type for the period residual is "
               + ", ".join(f"{worst[name][0]} for {name} ({worst[name][1]:+.4f} °C)"
                           for name in types)
               + ". The sheet resistance of a corner scales every segment alike, so the "
               "corners of one type differ only in the head's share of R.\n")

    # ---- voltage
    out.append(heading("3 Voltage coefficient", "-"))
    out.append(
        "Resistor A was swept at 27 °C from -1.3 V to +1.3 V across its terminals, with its "
        "second terminal and the substrate at 0 V, because the PPF nodes swing beyond the "
        "rails. VC1 and VC2 are the least-squares fit of the chord resistance V/I to "
        "R0 (1 + VC1 V + VC2 V²) over the 26 points off 0 V. Two operating points of the rsil "
        "pair at res_typ, at +1.3 V and -1.3 V, give R(+1.3 V)/R(-1.3 V) - 1 = "
        f"{results['ends']['simulated'] * 1e6:+.2f} ppm against {results['ends']['fitted'] * 1e6:+.2f} "
        "ppm from the fit, and the study stops if they differ in sign or by more than 25 %.\n")
    body = [[name, corner, signed(rows[(name, corner)]["vc1"] * 1e6, 1),
             signed(rows[(name, corner)]["vc2"] * 1e6, 1)]
            for name in types for corner in corners]
    out.append(table(["Type", "Corner", "VC1 (ppm/V)", "VC2 (ppm/V²)"], body))

    # ---- mismatch
    out.append(heading("4 Mismatch", "-"))
    out.append(
        "Each pair was instantiated 200 times in one deck with the kit's mismatch library of "
        "the corner (``res_typ_mismatch`` and so on) and ngspice's seed 9, so every segment "
        "draws its own sheet resistance, width and length. The sigma is the sample standard "
        "deviation of RA/RB - 1 over the 200 pairs. The sign-off row ``respair_ppf_mismatch`` of "
        f"the same build gives {results['row_sigma']:.4f} % for the extracted PPF pair over its "
        "30 samples, which the study requires within a factor of 1.5 of its own figure at "
        "res_typ.\n")
    body = [[name, corner, f"{pairs[name]['w']:g}", f"{rows[(name, corner)]['sigma']:.4f}"]
            for name in types for corner in corners]
    out.append(table(["Type", "Corner", "w (µm)", "Sigma of RA/RB (%)"], body))

    # ---- choice
    out.append(heading("5 Choice", "-"))
    residual = {name: worst[name][1] for name in types}
    area = {name: pairs[name]["area_um2"] for name in types}
    if results["choice"] == "rsil":
        if results["better"]:
            reason = ("; " + ", ".join(results["better"]) + " would be better on the residual "
                      "but needs more area")
        else:
            reason = (", because no other type comes close on the residual: "
                      + ", ".join(f"{name} leaves {abs(residual[name]):.2f} °C in "
                                  f"{area[name]:.0f} µm²" for name in types if name != "rsil")
                      + f", against {abs(residual['rsil']):.2f} °C for rsil in "
                      f"{area['rsil']:.0f} µm². The period, not the frequency, must be the "
                      "reading, because a line through the frequency leaves "
                      f"{abs(rows[('rsil', 'res_typ')]['frequency'][0]):.1f} °C with rsil")
        out.append(f"The 60 kΩ rsil pair is kept{reason}.\n")
    else:
        out.append(f"{results['choice']} replaces rsil: it leaves "
                   f"{abs(residual[results['choice']]):.2f} °C in {area[results['choice']]:.0f} "
                   f"µm² against {abs(residual['rsil']):.2f} °C in {area['rsil']:.0f} µm².\n")

    out.append(render_coupling(coupling))
    return "\n".join(out)


def render_coupling(c):
    out = []
    sums, joins, estimate = c["sums"], c["joins"], c["estimate"]
    segments = sum(count for _, count in joins.values()) + 1
    out.append(heading("6 Extracted capacitance of the PPF pair", "-"))
    out.append(
        f"The extracted netlist of {c['cell']} from the sign-off run of the same build holds "
        "the capacitances below, sorted by what they join. Magic extracts the poly body of "
        "every segment as a node of its own, apart from the segment's terminals, and the "
        "sign-off run ties each such node to ground through 1e15 Ω. These are the floating "
        "body nodes of the table.\n")
    names = {"SUB-body": "body to substrate", "body-body": "body to body",
             "body-wire": "body to wiring", "SUB-wire": "wiring to substrate",
             "wire-wire": "wiring to wiring", "SUB-SUB": "substrate to substrate"}
    body = [[names.get(key, key), f"{count}", f"{total * 1e15:.1f}"]
            for key, (total, count) in sorted(sums.items())]
    out.append(table(["Kind", "Capacitors", "Total (fF)"], body))

    out.append(heading("6.1 Closed-form estimate", "~"))
    per_body = sums.get("SUB-body", (0.0, 1))
    out.append(
        "The SG13G2 Process Specification gives 400 nm of trench oxide of relative "
        "permittivity 3.95 under the poly (section 1.1, Fig. 1.1.2, and section 2.16), a gate "
        "poly 160 nm thick (section 2.16), and a permittivity of 4.1 above. The trench gives "
        f"{estimate['area_af_um2']:.1f} aF/µm² from the body to the substrate, "
        f"{estimate['area_af_um2'] * c['w'] * c['l'] / 1e3:.2f} fF over a body of "
        f"{c['w']:g} µm by {c['l']:.2f} µm before its edges. Two bodies {c['space']:g} µm apart "
        f"couple through the plate between their sides (ε t/s, {estimate['plate_af_um']:.1f} aF/µm) "
        "and through the fringe of two coplanar strips (ε K(k')/K(k) with k = s/(s + 2w), "
        f"{estimate['strips_af_um']:.1f} aF/µm for both half-spaces). The substrate takes part of "
        "the lower half, so a segment couples "
        f"{(estimate['plate_af_um'] + estimate['strips_af_um'] / 2.0) * c['l'] / 1e3:.1f} fF to "
        f"{(estimate['plate_af_um'] + estimate['strips_af_um']) * c['l'] / 1e3:.1f} fF to each neighbour. "
        f"The extraction gives {per_body[0] / per_body[1] * 1e15:.2f} fF from each body to "
        "the substrate and "
        + ", ".join(f"{total / count * 1e15:.2f} fF at each of the {count} {letters[0]}-{letters[1]} "
                    "boundaries" for letters, (total, count) in sorted(joins.items()))
        + f". The kit's model card gives each segment {c['model_ff']:.2f} fF of its own "
        "(90 aF/µm² and 25 aF/µm over the body and a head length), and the extracted "
        "instances keep nearly all of it, because ``postsim`` removes only the heads' share.\n")

    out.append(heading("6.2 What is real and what is counted twice", "~"))
    out.append(
        "The body-to-substrate capacitance of the extraction is the model card's own area "
        "and edge capacitance drawn a second time, so it is counted twice in the sum of "
        "both. It loads nothing in a simulation, because it hangs on the floating body "
        "nodes. The body-to-body coupling is real (the closed-form estimate brackets it) and the "
        "model card does not hold it, but on floating nodes it is lost from the simulation "
        "of the extracted netlist as well. Only the wiring's own capacitance "
        f"({(sums.get('SUB-wire', (0.0, 0))[0] + sums.get('wire-wire', (0.0, 0))[0]) * 1e15:.1f} "
        "fF) reaches the filter from the extraction.\n")
    ab = joins.get("AB", (0.0, 0))
    out.append(
        f"A and B meet at {ab[1]} column boundaries, so {ab[0] * 1e15:.0f} fF couples A to B. "
        "A and B carry opposite phases in the filter, so each boundary acts on the "
        "differential signal with twice its capacitance. The attached variant below moves "
        "every body-to-body coupling of the extraction onto the two columns' heads in the "
        "generator's subcircuit, half at each end, and drops the body-to-substrate part.\n")

    out.append(heading("6.3 Phase of the filter", "~"))
    out.append(
        "The filter (each resistor from one clock to one output, one capacitor of "
        f"{c['cap_cell']} ({c['capacitance'] * 1e15:.1f} fF on the kit's cmim card) from the "
        "other clock to that output) was driven with opposite AC sources at "
        "res_typ and cap_typ, and the -90° frequency of the differential output was read "
        "from a coarse sweep and an 81-point sweep of ±4 % around it. TC1 is the first-order "
        "coefficient of the period 1/f at 27 °C, fitted over the five temperatures. RA is "
        "resistor A of the same pair at 27 °C and 10 mV.\n")
    body = []
    for variant in ("ideal", "schematic", "extracted", "attached"):
        row = [variant, f"{c['ohms'][variant][0] / 1e3:.3f}"]
        row += [f"{f / 1e6:.4f}" for f in c["frequency"][variant]]
        if variant == "ideal":
            row += ["", f"{c['tc1'][variant] * 1e6:.1f}", ""]
        else:
            row += [signed(c["move_pct"][variant], 2), f"{c['tc1'][variant] * 1e6:.1f}",
                    signed(c["tc_move_pct"][variant], 2)]
        body.append(row)
    out.append(table(["Pair", "RA (kΩ)"] + [f"{t:g} °C (MHz)" for t in c["temps"]]
                     + ["Move at 27 °C (%)", "TC1 (ppm/K)", "TC1 move (%)"], body))
    out.append(
        f"The ideal row is the same filter with two plain 60 kΩ resistors. It reads "
        f"{c['frequency']['ideal'][c['temps'].index(27.0)] / 1e6:.4f} MHz against "
        f"1/(2πRC) = {c['ideal_expected'] / 1e6:.4f} MHz with C = {c['capacitance'] * 1e15:.1f} fF "
        "from the cmim card, and the study stops if the two differ by more than 0.2 %. Its "
        "TC1 is the cmim card's own. The schematic pair lies below it because each rsil "
        "segment carries its own capacitance.\n")
    move = c["move_pct"]["attached"]
    tc_move = c["tc_move_pct"]["attached"]
    verdict = ("within" if abs(move) <= FREQUENCY_BOUND_PCT and abs(tc_move) <= COEFFICIENT_BOUND_PCT
               else "beyond")
    out.append(
        f"The coupling moves the -90° frequency by {signed(move, 2)} % and its coefficient by "
        f"{signed(tc_move, 2)} %, {verdict} the bounds of {FREQUENCY_BOUND_PCT:g} % and "
        f"{COEFFICIENT_BOUND_PCT:g} % within which the generator may stay as it is. "
        f"The extracted netlist as Magic writes it moves the frequency by "
        f"{signed(c['move_pct']['extracted'], 2)} % and the coefficient by "
        f"{signed(c['tc_move_pct']['extracted'], 2)} %. Most of its move is resistance, because the "
        "generator's subcircuit holds the segments alone and the extraction adds the wiring "
        f"({c['ohms']['schematic'][0] / 1e3:.3f} kΩ against {c['ohms']['extracted'][0] / 1e3:.3f} "
        "kΩ for resistor A). The coefficient moves because the contact "
        "cuts, vias and metal of the extraction carry no temperature coefficient while the "
        "model's heads carry rsil's own. A share of the period that does not change with "
        "temperature adds neither slope nor curvature to the reading, so the residual after "
        "the trim does not move with it.\n")

    b = BEFORE
    out.append(heading("6.4 Column order of the PPF pair", "~"))
    out.append(
        f"Before the PPF pair took a run, it was {b['cell']} in columns D ABBA ABBA ... D, and "
        f"A met B at {b['boundaries']} of its boundaries. This script on the build of "
        "commit 7cf643f (2026-12-20), with a 499.8 fF cap_cmim square for each capacitor, "
        f"found {b['body_ff']:.2f} fF at each boundary, "
        f"{b['coupling_ff']:.0f} fF from A to B, and a -90° frequency of "
        f"{b['attached_mhz']:.4f} MHz with the coupling attached against {b['schematic_mhz']:.4f} MHz "
        f"for the schematic pair ({b['move_pct']:+.2f} %, coefficient {b['tc_move_pct']:+.2f} %, "
        f"area {b['area_um2']:.1f} µm²). A grounded poly shield between A and B would turn "
        "the coupling into capacitance to ground, which loads the differential signal half as "
        "much, and would widen the pair at every one of its A-to-B boundaries, as a wider space "
        "there would. The pair now takes "
        "groups of run columns of A, twice run of B and run of A, which keeps both centroids "
        "in the middle and leaves A beside B only where groups meet. "
        f"{c['cell']} has {ab[1]} such boundaries, {ab[0] * 1e15:.0f} fF from A to B, and the "
        f"move of section 6.3.\n")
    return "\n".join(out)
