#!/usr/bin/env python3
# ----------------------------------------------------------------------
# size.py  every device size of the sensor, from the plan's budgets
# ----------------------------------------------------------------------

import argparse
import math
import os
import subprocess
import sys
import tomllib

TOP = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLAN = os.path.join(TOP, "sizing", "plan.toml")
KIT = os.path.join(TOP, "sizing", "kit.toml")
OUT = os.path.join(TOP, "build", "sizing", "sizes.tcl")
GRID_UM = 0.01
CORNERS = ("tt", "ss_hot", "ff_cold")
GATE_DRIVE_MAX = 8
LEAST_WIDTH_UM = 0.15
# stages before the last in the drivers' schematic
DRIVER_STAGES = 3


class SizingError(Exception):
    pass


# ---- inputs ------------------------------------------------------------

def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise SizingError(f"{path}: cannot be read ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not TOML ({error})") from None


def table(document, key, where):
    value = document.get(key)
    if not isinstance(value, dict):
        raise SizingError(f"{where}: no table [{key}]")
    return value


def positive(section, key, where):
    value = section.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 \
            or not math.isfinite(value):
        raise SizingError(f"{where}: {key} = {value!r} is not a number above 0")
    return float(value)


def count(section, key, where):
    value = positive(section, key, where)
    if value != int(value):
        raise SizingError(f"{where}: {key} = {value!r} is not a whole number")
    return int(value)


def series(section, key, count, where):
    values = section.get(key)
    if not isinstance(values, list) or len(values) != count:
        raise SizingError(f"{where}: {key} must list {count} numbers")
    return [positive({key: value}, key, where) for value in values]


# ---- drivers -----------------------------------------------------------

# Each driver's Ro sits in the R path of one node and the C path of the
# other, so the period moves by moves.driver x dRo / R. The last stage is
# sized so that its change per step, at the worst corner, device and step,
# stays inside that share less the margin.
def size_driver(plan, kit):
    budget = table(plan, "budget", "plan")
    moves = table(plan, "moves", "plan")
    filt = table(plan, "filter", "plan")
    driver = table(plan, "driver", "plan")
    ron = table(kit, "on_resistance", "kit")
    supplies = series(ron, "supplies", 3, "kit on_resistance")

    r_ohm = positive(filt, "r_ohm", "plan filter")
    share = positive(budget, "driver_pct", "plan budget") / 100.0
    factor = positive(moves, "driver", "plan moves")
    margin = positive(driver, "margin", "plan driver")
    unit = count(driver, "unit_drive", "plan driver")
    fanout = positive(driver, "fanout_max", "plan driver")
    if fanout < 2.0:
        raise SizingError(f"plan driver: fanout_max = {fanout:g} is below 2, so no chain reaches "
                          f"the last stage")
    if margin >= 1.0:
        raise SizingError(f"plan driver: margin = {margin} leaves nothing of the share")
    if unit > GATE_DRIVE_MAX:
        raise SizingError(f"plan driver: unit_drive = {unit} is above the gate's {GATE_DRIVE_MAX}")

    # share x R / factor is the largest dRo per step
    dro_max = share * r_ohm / factor
    worst, worst_at = 0.0, None
    for corner in CORNERS:
        row = table(ron, corner, "kit on_resistance")
        for device in ("nmos", "pmos"):
            values = series(row, device, len(supplies), f"kit on_resistance.{corner}")
            for index in range(len(values) - 1):
                change = abs(values[index] - values[index + 1])
                if change > worst:
                    worst, worst_at = change, (corner, device, supplies[index], supplies[index + 1])

    if worst_at is None:
        raise SizingError("kit on_resistance: no step of the supply changes it, so no driver "
                          "size follows from the share")

    # fingers >= worst one-finger change / (dRo_max (1 - margin))
    fingers_needed = worst / (dro_max * (1.0 - margin))
    units = math.ceil(fingers_needed / unit - 1e-9)
    fingers = units * unit
    ro = {corner: {device: [value / fingers for value in
                            series(table(ron, corner, "kit"), device, len(supplies), "kit")]
                   for device in ("nmos", "pmos")} for corner in CORNERS}

    # a geometric chain from one finger to the last stage, of the fewest
    # stages whose fanout stays within fanout_max, and an even count of
    # inversions in all
    inverters = 2
    while True:
        ratio = fingers ** (1.0 / (inverters - 1))
        stages = [max(1, round(ratio ** index)) for index in range(inverters - 1)]
        drives = [gate_drive(drive) for drive in stages]
        sizes = [drive * multiplier for drive, multiplier in drives] + [fingers]
        if all(later / earlier <= fanout + 1e-9 for earlier, later in zip(sizes, sizes[1:])):
            break
        inverters += 2
        if inverters > 64:
            raise SizingError(f"plan driver: no chain reaches {fingers} fingers within a fanout "
                              f"of {fanout:g}")
    chain = drives
    if len(chain) != DRIVER_STAGES:
        raise SizingError(f"driver: the chain needs {len(chain)} stages before the last, and the "
                          f"drivers' schematic holds {DRIVER_STAGES}")
    return {"dro_max": dro_max, "worst": worst, "worst_at": worst_at, "fingers": fingers,
            "units": units, "unit": unit, "ro": ro, "chain": chain, "supplies": supplies,
            "nmos_um": fingers * 0.5, "pmos_um": fingers * 1.0}


# A drive of the gate generator as drive and multiplier.
def gate_drive(fingers):
    if fingers <= GATE_DRIVE_MAX:
        return (fingers, 1)
    return (GATE_DRIVE_MAX, math.ceil(fingers / GATE_DRIVE_MAX))


# ---- attenuator --------------------------------------------------------

# The comparator inputs must stay inside the rails less a margin while the
# filter node swings over its acquisition range, so a = Cc / (Cc + Cs) is
# held at (VDD / 2 - margin) / (half the node's range) or below.
def check_attenuator(plan):
    filt = table(plan, "filter", "plan")
    supply = table(plan, "supply", "plan")
    coupling = positive(filt, "coupling_ff", "plan filter")
    shunt = positive(filt, "shunt_ff", "plan filter")
    high = positive(supply, "high", "plan supply")
    low_v, high_v = filt.get("node_low_v"), filt.get("node_high_v")
    if not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in (low_v, high_v)) \
            or not high_v > low_v:
        raise SizingError("plan filter: node_low_v and node_high_v must be numbers, low below high")
    margin = positive(filt, "input_margin_v", "plan filter")
    a = coupling / (coupling + shunt)
    a_max = (high / 2.0 - margin) / ((high_v - low_v) / 2.0)
    if a > a_max * (1.0 + 1e-9):
        raise SizingError(f"attenuator: a = {a:.4f} from {coupling:g} fF and {shunt:g} fF lets the "
                          f"comparator inputs within {margin:g} V of a rail; at most {a_max:.4f}")
    return {"a": a, "a_max": a_max}


# ---- comparator --------------------------------------------------------

# Gate area on each input for a worst-of-N offset at the comparator input,
# from the inverter pair's sigma x sqrt(area). The latch is enabled only
# once the output has risen, so its own offset takes no share.
def offset_area(pair, vos_mv, sigmas):
    sigma_max = vos_mv / sigmas
    coefficient = positive(pair, "sigma_mv", "plan inverter_pair") \
        * math.sqrt(positive(pair, "area_um2", "plan inverter_pair"))
    return (coefficient / sigma_max) ** 2, sigma_max


def size_comparator(plan):
    budget = table(plan, "budget", "plan")
    moves = table(plan, "moves", "plan")
    filt = table(plan, "filter", "plan")
    comp = table(plan, "comparator", "plan")
    pair = table(plan, "inverter_pair", "plan")

    # Behind the attenuator the offset reaches the node divided by a, and
    # a change of the comparator's capacitance multiplied by a squared.
    a_offset = positive(moves, "offset_bare", "plan moves") / positive(moves, "offset", "plan moves")
    a_load_squared = positive(moves, "load", "plan moves") / positive(moves, "load_bare", "plan moves")
    sigmas = positive(comp, "worst_sigmas", "plan comparator")
    c_ff = positive(filt, "c_ff", "plan filter")
    load_share = positive(budget, "load_pct", "plan budget") / 100.0
    load_bare = positive(moves, "load_bare", "plan moves")
    area_budget = positive(comp, "circuit_area_um2", "plan comparator")
    step_ff_per_um2 = positive(pair, "input_step_ff_max", "plan inverter_pair") \
        / positive(pair, "area_um2", "plan inverter_pair")

    options = {}
    for mode, key in (("unchopped", "offset_unchopped_mv"), ("chopped", "offset_chopped_mv")):
        node_mv = positive(comp, key, "plan comparator")
        input_mv = node_mv * a_offset
        area, sigma = offset_area(pair, input_mv, sigmas)
        # constant-load bound: the powered input's change per step reaches
        # the node as a^2 dC and moves the period by load_bare a^2 dC / C
        step_ff = step_ff_per_um2 * area
        load_move = load_bare * a_load_squared * step_ff / c_ff
        options[mode] = {"node_mv": node_mv, "input_mv": input_mv, "sigma_mv": sigma,
                         "area_um2": area, "step_ff": step_ff, "load_move": load_move,
                         "offset_ok": 2.0 * area <= area_budget,
                         "load_ok": load_move <= load_share}

    unchopped = options["unchopped"]
    if unchopped["offset_ok"] and unchopped["load_ok"]:
        mode = "unchopped"
        reason = "an unchopped comparator meets both the offset and the load share"
    elif options["chopped"]["offset_ok"]:
        mode = "chopped"
        parts = []
        if not unchopped["offset_ok"]:
            parts.append(f"the unchopped offset of {unchopped['node_mv']:g} mV at the node needs "
                         f"{unchopped['area_um2']:.0f} um2 of gate on each input, beyond the "
                         f"{area_budget:g} um2 of circuits")
        if not unchopped["load_ok"]:
            parts.append(f"its constant-load bound moves the period by "
                         f"{unchopped['load_move'] * 100:.3g} % a step against "
                         f"{load_share * 100:g} %")
        reason = "chopped, because " + ", and ".join(parts)
    else:
        chopped = options["chopped"]
        raise SizingError(f"comparator: even chopped, a worst-sample offset of "
                          f"{chopped['node_mv']:g} mV at the node needs {chopped['area_um2']:.0f} um2 "
                          f"of gate on each input, {2 * chopped['area_um2']:.0f} um2 for both, "
                          f"beyond the {area_budget:g} um2 of circuits")

    # The offset's area is capped by speed: a larger preamplifier does not
    # decide within the arming window, so the offset row is left open.
    chosen = dict(options[mode])
    area_max = positive(comp, "area_max_um2", "plan comparator")
    chosen["offset_met"] = chosen["area_um2"] <= area_max
    if not chosen["offset_met"]:
        coefficient = positive(pair, "sigma_mv", "plan inverter_pair") \
            * math.sqrt(positive(pair, "area_um2", "plan inverter_pair"))
        sigma = coefficient / math.sqrt(area_max)
        chosen.update(area_um2=area_max, sigma_capped_mv=sigma,
                      node_capped_mv=sigma * sigmas / a_offset)
    length = positive(comp, "length_um", "plan comparator")
    fingers = count(comp, "fingers", "plan comparator")
    ratio = positive(comp, "pmos_ratio", "plan comparator")
    # area = (wn + wp) l fingers with wp = ratio wn, rounded up to the grid
    wn = grid_up(chosen["area_um2"] / (length * fingers * (1.0 + ratio)))
    wp = grid_up(wn * ratio)

    # the least latch, its W/L at most latch_strength_max of the preamplifier's
    latch_length = positive(comp, "latch_length_um", "plan comparator")
    strength_max = positive(comp, "latch_strength_max", "plan comparator")
    latch_wn = LEAST_WIDTH_UM
    strength = (latch_wn * 2 / latch_length) / (wn * fingers / length)
    if strength > strength_max * (1.0 + 1e-9):
        raise SizingError(f"comparator: the least latch (wn 0.15 um, l {latch_length:g} um) is "
                          f"{strength:.2f} of the preamplifier's strength, above {strength_max:g}")
    replica_fingers = count(comp, "replica_fingers", "plan comparator")
    return {"mode": mode, "reason": reason, "options": options, "chosen": chosen,
            "area_max_um2": area_max, "a_offset": a_offset,
            "a_load_squared": a_load_squared, "wn": wn, "wp": wp, "l": length,
            "fingers": fingers, "latch_wn": latch_wn, "latch_wp": grid_up(latch_wn * ratio),
            "latch_l": latch_length, "latch_strength": strength,
            "replica_fingers": replica_fingers,
            "area_um2": (wn + wp) * length * fingers}


def grid_up(value):
    return round(math.ceil(value / GRID_UM - 1e-9) * GRID_UM, 2)


def grid_down(value):
    return round(math.floor(value / GRID_UM + 1e-9) * GRID_UM, 2)


# ---- sizes file --------------------------------------------------------

def tcl_dict(parameters):
    words = []
    for key, value in parameters.items():
        if isinstance(value, float):
            value = f"{value:g}"
        words.append(f"{key} {value}")
    return "{" + " ".join(words) + "}"


def records(plan, driver, comp):
    filt = table(plan, "filter", "plan")
    r = positive(filt, "r_ohm", "plan filter")
    c = positive(filt, "c_ff", "plan filter")
    coupling = positive(filt, "coupling_ff", "plan filter")
    shunt = positive(filt, "shunt_ff", "plan filter")
    attenuator_ff = coupling * shunt / (coupling + shunt)
    cells = [
        ("respair", "ppf_resistors",
         {"type": "rsil", "r": r, "w": 0.5, "nseg": 48, "pattern": "centroid", "run": 8}),
        ("cappair", "ppf_capacitors", {"c": c, "array": 2}),
        ("cappair", "coupling", {"c": positive(filt, "coupling_ff", "plan filter"), "array": 2}),
        ("cappair", "shunt",
         {"c": positive(filt, "shunt_ff", "plan filter"), "array": 4, "dummies": 1}),
        ("respair", "bias",
         {"type": "rhigh", "r": positive(filt, "bias_ohm", "plan filter"), "w": 0.5, "nseg": 16,
          "pattern": "centroid"}),
        # The Q path's last stage drives the load that each filter driver
        # sees at its edge, C in series with the attenuator's capacitance,
        # from one capacitor of a pair, at least the pair's least size.
        ("cappair", "qpath_load",
         {"c": float(max(round(c * attenuator_ff / (c + attenuator_ff)),
                         positive(table(plan, "driver", "plan"), "least_pair_ff", "plan driver"))),
          "array": 2}),
        ("preamp", "preamp",
         {"wn": comp["wn"], "wp": comp["wp"], "l": comp["l"], "fingers": comp["fingers"],
          "enable": 1}),
        ("preamp", "replica",
         {"wn": comp["wn"], "wp": comp["wp"], "l": comp["l"], "fingers": comp["replica_fingers"],
          "enable": 1}),
        ("preamp", "latch",
         {"wn": comp["latch_wn"], "wp": comp["latch_wp"], "l": comp["latch_l"], "fingers": 2,
          "enable": 1, "cross": 1}),
        ("gate", "logic_inv", {"kind": "inv", "drive": 1}),
        ("gate", "logic_nand2", {"kind": "nand2", "drive": 1}),
        ("gate", "logic_nor2", {"kind": "nor2", "drive": 1}),
        ("gate", "logic_tg", {"kind": "tg", "drive": 1}),
        ("gate", "logic_dff", {"kind": "dff", "drive": 1}),
    ]
    schematic = table(filt, "f_lock_schematic_mhz", "plan filter")
    acquisition = table(plan, "acquisition", "plan")
    low_hz = positive(acquisition, "low_ratio", "plan acquisition") \
        * positive(schematic, "slow", "plan filter.f_lock_schematic_mhz") * 1e6
    high_hz = positive(acquisition, "high_ratio", "plan acquisition") \
        * positive(schematic, "fast", "plan filter.f_lock_schematic_mhz") * 1e6
    values = [("chopped", 1 if comp["mode"] == "chopped" else 0),
              ("acquisition_low_hz", low_hz), ("acquisition_high_hz", high_hz)]
    for index, (drive, multiplier) in enumerate(driver["chain"], start=1):
        cells.append(("gate", f"driver_stage{index}", {"kind": "inv", "drive": drive}))
        values.append((f"driver_stage{index}_m", multiplier))
    cells.append(("gate", "driver_final", {"kind": "inv", "drive": driver["unit"]}))
    values.append(("driver_final_m", driver["units"]))
    return cells, values


def write_sizes(path, cells, values):
    lines = ["# " + "-" * 70,
             "# sizes.tcl  sensor sizes read by the schematics and layouts",
             "# " + "-" * 70,
             "",
             "# Written by sizing/size.py from sizing/plan.toml and sizing/kit.toml.",
             ""]
    width = max(len(role) for _, role, _ in cells)
    for generator, role, parameters in cells:
        lines.append(f"lazuli::sizes::cell {generator:<7} {role:<{width}} {tcl_dict(parameters)}")
    lines.append("")
    width = max(len(name) for name, _ in values)
    for name, value in values:
        lines.append(f"lazuli::sizes::value {name:<{width}} {value}")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    partial = path + ".partial"
    with open(partial, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    check = ("lappend auto_path [file join [lindex $argv 0] tcl]; package require lazuli; "
             "source [lindex $argv 1]")
    result = subprocess.run(["tclsh", "/dev/stdin", TOP, partial], input=check + "\n",
                            text=True, capture_output=True)
    if result.returncode != 0:
        os.remove(partial)
        message = result.stderr.strip().splitlines()
        raise SizingError("the generators refuse a size: " + (message[0] if message else
                                                                 f"tclsh exited {result.returncode}"))
    os.replace(partial, path)


# ---- report ------------------------------------------------------------

def report(plan, driver, attenuator, comp):
    lines = []
    lines.append(f"attenuator: a = {attenuator['a']:.4f} by the capacitors, at most "
                 f"{attenuator['a_max']:.4f} for the comparator inputs")
    corner, device, low, high = driver["worst_at"]
    lines.append(f"driver: dRo per step at most {driver['dro_max']:.3f} ohm; one finger moves "
                 f"{driver['worst']:.1f} ohm ({device}, {corner}, {low:.2f} to {high:.2f} V)")
    lines.append(f"driver: last stage {driver['units']} x inv x{driver['unit']} = "
                 f"{driver['fingers']} fingers (nmos {driver['nmos_um']:g} um, pmos "
                 f"{driver['pmos_um']:g} um)")
    for corner in CORNERS:
        ro = driver["ro"][corner]
        steps = [max(abs(ro[d][i] - ro[d][i + 1]) for d in ro) for i in range(2)]
        lines.append(f"driver: {corner:7} Ro nmos/pmos at 1.20 V {ro['nmos'][1]:.2f}/"
                     f"{ro['pmos'][1]:.2f} ohm, largest step {steps[0]:.3f} and {steps[1]:.3f} ohm")
    chain = ", ".join(f"x{d}" + (f" m{m}" if m > 1 else "") for d, m in driver["chain"])
    lines.append(f"driver: chain {chain}, then the last stage")
    lines.append(f"comparator: a for offset {comp['a_offset']:.4f}, a squared for load "
                 f"{comp['a_load_squared']:.4f}")
    for mode, option in comp["options"].items():
        lines.append(f"comparator: {mode:9} {option['node_mv']:g} mV at the node is "
                     f"{option['input_mv']:.3f} mV at the input, sigma {option['sigma_mv']:.3f} mV, "
                     f"{option['area_um2']:.1f} um2 a side; constant-load bound "
                     f"{option['load_move'] * 100:.3g} % a step")
    lines.append(f"comparator: {comp['reason']}")
    chosen = comp["chosen"]
    if not chosen["offset_met"]:
        lines.append(f"comparator: NOT MET: the offset share needs {comp['options'][comp['mode']]['area_um2']:.1f} "
                     f"um2 a side, but {comp['area_max_um2']:g} um2 is the most that decides within the "
                     f"arming window; its worst sample of {chosen['node_capped_mv']:.1f} mV at the node "
                     f"(sigma {chosen['sigma_capped_mv']:.2f} mV at the input) is left to the offset bench "
                     f"and its open row")
    if comp["mode"] == "chopped":
        lines.append("comparator: the load share is judged by the load bench, which runs the "
                     "comparator with its window and chop clock")
    lines.append(f"comparator: preamplifier wn {comp['wn']:g} wp {comp['wp']:g} l {comp['l']:g} "
                 f"fingers {comp['fingers']} ({comp['area_um2']:.1f} um2 a side); latch wn "
                 f"{comp['latch_wn']:g} wp {comp['latch_wp']:g} l {comp['latch_l']:g} "
                 f"({comp['latch_strength']:.2f} of its strength); bias replica of "
                 f"{comp['replica_fingers']} fingers")
    return lines


def main():
    parser = argparse.ArgumentParser(description="sizes of the sensor")
    parser.add_argument("--plan", default=PLAN)
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--out", default=OUT)
    arguments = parser.parse_args()
    try:
        plan = load(arguments.plan)
        kit = load(arguments.kit)
        attenuator = check_attenuator(plan)
        driver = size_driver(plan, kit)
        comp = size_comparator(plan)
        cells, values = records(plan, driver, comp)
        write_sizes(arguments.out, cells, values)
    except SizingError as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    for line in report(plan, driver, attenuator, comp):
        print(f"size: {line}")
    print(f"size: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
