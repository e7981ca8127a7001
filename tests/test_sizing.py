#!/usr/bin/env python3
# ----------------------------------------------------------------------
# test_sizing.py  budget checks, worst picks and inputs of the sizing
# ----------------------------------------------------------------------

import contextlib
import io
import math
import os
import re
import resource
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import runner  # noqa: E402

TOP = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(TOP, "sizing"))
sys.path.insert(0, os.path.join(TOP, "study", "resistor"))
import size  # noqa: E402
from runs import folder_for, ngspice, write  # noqa: E402
from size import SizingError  # noqa: E402

CASES = os.path.join(TOP, "tests", "cases", "sizing")
RUN = os.path.join(TOP, "build", "run", "test_sizing")
SCRATCH = tempfile.TemporaryDirectory(prefix="test_sizing_")

# A listed miss is printed on every run but does not fail the test.
MISSES = {}


# ---- inputs ----------------------------------------------------------

def case(name):
    return os.path.join(CASES, name)


def read(path):
    with open(path) as handle:
        return handle.read()


def scratch(text, name):
    path = os.path.join(SCRATCH.name, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def replaced(text, section, key, value):
    header = re.search(rf"^\[{re.escape(section)}\]\s*$", text, re.M)
    assert header, f"the plan has no [{section}]"
    end = re.compile(r"^\[", re.M).search(text, header.end())
    stop = end.start() if end else len(text)
    line = re.compile(rf"^{re.escape(key)}\s*=.*$", re.M).search(text, header.end(), stop)
    assert line, f"[{section}] has no {key}"
    return text[:line.start()] + f"{key} = {value}" + text[line.end():]


# The committed plan with (section, key, TOML value) changes.
def plan_with(*changes, name="plan.toml"):
    text = read(size.PLAN)
    for section, key, value in changes:
        text = replaced(text, section, key, value)
    return scratch(text, name)


def kit_with(*changes, name="kit.toml"):
    text = read(size.KIT)
    for corner, device, values in changes:
        text = replaced(text, f"on_resistance.{corner}", device,
                        "[" + ", ".join(f"{value:.2f}" for value in values) + "]")
    return scratch(text, name)


def plan_without(section, name="plan.toml"):
    text = read(size.PLAN)
    header = re.search(rf"^\[{re.escape(section)}\]\s*$", text, re.M)
    end = re.compile(r"^\[", re.M).search(text, header.end())
    return scratch(text[:header.start()] + text[end.start():], name)


# A kit from rows[corner] = (nmos figures, pmos figures).
def kit_of(rows, name="kit.toml"):
    lines = ["[on_resistance]", "supplies = [1.08, 1.20, 1.32]"]
    for corner, (nmos, pmos) in rows.items():
        lines += ["", f"[on_resistance.{corner}]",
                  "nmos = [" + ", ".join(f"{value:.2f}" for value in nmos) + "]",
                  "pmos = [" + ", ".join(f"{value:.2f}" for value in pmos) + "]"]
    return scratch("\n".join(lines) + "\n", name)


# ---- runs ------------------------------------------------------------

def driver_of(plan=size.PLAN, kit=size.KIT):
    return size.size_driver(size.load(plan), size.load(kit))


def comparator_of(plan=size.PLAN):
    return size.size_comparator(size.load(plan))


def every_step(plan=size.PLAN, kit=size.KIT):
    plan, kit = size.load(plan), size.load(kit)
    size.check_attenuator(plan)
    size.size_driver(plan, kit)
    size.size_comparator(plan)


def refused(action, *words):
    try:
        action()
    except SizingError as error:
        message = str(error)
    else:
        raise AssertionError(f"no SizingError, wanted one naming {words}")
    for word in words:
        assert word in message, f"'{word}' is not in '{message}'"
    return message


def main_of(plan=size.PLAN, kit=size.KIT, out=None):
    out = out or os.path.join(SCRATCH.name, "sizes.tcl")
    printed, errors = io.StringIO(), io.StringIO()
    saved = sys.argv
    sys.argv = ["size.py", "--plan", plan, "--kit", kit, "--out", out]
    try:
        with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(errors):
            code = size.main()
    finally:
        sys.argv = saved
    return code, printed.getvalue(), errors.getvalue()


# The pipeline raises SizingError, and main() prints it and returns 1.
def refused_everywhere(plan=size.PLAN, kit=size.KIT, *words):
    refused(lambda: every_step(plan, kit), *words)
    code, _, errors = main_of(plan, kit)
    assert code == 1, f"main() returned {code}"
    assert errors.startswith("size: "), f"stderr is '{errors}'"
    for word in words:
        assert word in errors, f"'{word}' is not in '{errors}'"


def tcl(script):
    result = subprocess.run(["tclsh"], input=script, text=True, capture_output=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


# ---- hand figures ----------------------------------------------------

# ss_hot nmos finger from 1.08 V to 1.20 V in sizing/kit.toml, and the
# budget 0.012 % x 60 kOhm / 2.24 with a 10 % margin
HAND_RON_LOW      = 2167.62
HAND_RON_NOMINAL  = 1779.92
HAND_WORST        = 387.70
HAND_DRO_MAX      = 3.214
HAND_NEEDED       = 134.0
HAND_UNITS        = 17
HAND_FINGERS      = 136
HAND_NMOS_UM      = 68.0

# stages of 136 ** (1/3) = 5.14 rounded (1, 5, 26), and 26 fingers as
# four x8 gates, so the stage ratios are 5, 6.4 and 4.25
HAND_CHAIN        = [(1, 1), (5, 1), (8, 4)]
HAND_RATIO_MAX    = 6.4

# 10 mV at the node is 10 x 0.995 / 5.386 = 1.847 mV at the input
HAND_CHOPPED_UM2  = 132.5

# Capped at 6 um2, so wn = 6 / (2 x 4 x 3). The capped sigma is
# 7.09 / sqrt(6) = 2.894 mV at the input, and three of it behind
# a = 0.995 / 5.386 is 46.99 mV at the node. The latch is enabled only
# after a decision, so it adds no offset.
HAND_AREA_MAX_UM2 = 6.0
HAND_WN           = 0.25
HAND_WP           = 0.5
HAND_SIGMA_MV     = 2.894
HAND_NODE_MV      = 46.99

# (0.15 x 2 / 0.13) / (0.25 x 4 / 2)
HAND_LATCH        = 4.615

# 500 fF in series with 200 fF || 600 fF is 115.4 fF, below the 128 fF floor
HAND_SERIES_FF    = 115.4
HAND_QPATH_FF     = 128.0

# 0.5 x 3.3840 MHz and 2.4 x 7.8391 MHz
HAND_LOW_HZ       = 1.692e6
HAND_HIGH_HZ      = 18.81384e6


# Gate area a side and constant-load move for an offset at the node.
def hand_comparator(node_mv):
    sigma = node_mv * 0.995 / 5.386 / 3.0
    area = (0.647 * math.sqrt(120.0)) ** 2 / sigma ** 2
    load_pct = 0.0345 * (83.0 / 120.0 * area) / 500.0 * 100.0
    return area, load_pct


# ---- attenuator ------------------------------------------------------

def test_attenuator_at_limit_passes():
    result = size.check_attenuator(size.load(size.PLAN))
    assert abs(result["a"] - 0.25) < 1e-12 and abs(result["a_max"] - 0.25) < 1e-12, result


def test_attenuator_just_above_limit_fails():
    for section, key, value in (("filter", "coupling_ff", "200.1"),
                                ("filter", "shunt_ff", "599.9"),
                                ("filter", "input_margin_v", "0.1651"),
                                ("supply", "high", "1.3199")):
        plan = size.load(plan_with((section, key, value)))
        refused(lambda: size.check_attenuator(plan), "attenuator: a = 0.25", "at most 0.2")


def test_attenuator_just_below_limit_passes():
    for section, key, value in (("filter", "coupling_ff", "199.9"),
                                ("filter", "shunt_ff", "600.1"),
                                ("filter", "input_margin_v", "0.1649"),
                                ("supply", "high", "1.3201")):
        result = size.check_attenuator(size.load(plan_with((section, key, value))))
        assert result["a"] < result["a_max"], (key, result)


def test_attenuator_node_range_fails():
    for high in ("-1.32", "-2.0", '"2.64"', "true"):
        plan = size.load(plan_with(("filter", "node_high_v", high)))
        refused(lambda: size.check_attenuator(plan), "node_low_v and node_high_v")


# ---- driver ----------------------------------------------------------

def test_driver_hand_figure():
    driver = driver_of()
    assert abs(driver["worst"] - HAND_WORST) < 0.01, driver["worst"]
    assert driver["worst_at"] == ("ss_hot", "nmos", 1.08, 1.20), driver["worst_at"]
    assert abs(driver["dro_max"] - HAND_DRO_MAX) < 0.001, driver["dro_max"]
    needed = driver["worst"] / (driver["dro_max"] * 0.9)
    assert abs(needed - HAND_NEEDED) < 0.1, needed
    assert driver["units"] == HAND_UNITS and driver["fingers"] == HAND_FINGERS, driver
    assert driver["nmos_um"] == HAND_NMOS_UM and driver["pmos_um"] == 2 * HAND_NMOS_UM


# One nmos finger in ngspice as a second source for the kit.
def test_kit_matches_ngspice():
    folder = folder_for(RUN, "ron_ss_hot")
    write(folder, "ron.sp", [
        "* one nmos finger at mos_ss and 85 C",
        ".lib cornerMOSlv.lib mos_ss",
        ".temp 85",
        "VG G 0 1.08",
        "VD D 0 0.01",
        "XN D G 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
        ".control",
        "set rndseed=1",
        "op",
        "let ron_low = -0.01/i(vd)",
        "print ron_low",
        "alter vg dc=1.20",
        "op",
        "let ron_nominal = -0.01/i(vd)",
        "print ron_nominal",
        ".endc",
        ".end"])
    text = read(ngspice(folder, "ron.sp"))
    for name, kit_value in (("ron_low", HAND_RON_LOW), ("ron_nominal", HAND_RON_NOMINAL)):
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        assert len(found) == 1, f"{name} is printed {len(found)} times"
        assert abs(float(found[0]) / kit_value - 1.0) < 0.01, (name, found[0], kit_value)
    row = size.load(size.KIT)["on_resistance"]["ss_hot"]["nmos"]
    assert row[:2] == [HAND_RON_LOW, HAND_RON_NOMINAL], row


# moves.driver 2.25 makes dRo_max (1 - margin) exactly 2.88 ohm, so a
# change of 17 x 8 x 2.88 = 391.68 ohm needs exactly 17 units.
def test_driver_units_at_boundary():
    plan = plan_with(("moves", "driver", "2.25"))
    driver = driver_of(plan, kit_with(("ss_hot", "nmos", (2171.60, 1779.92, 1532.74))))
    assert driver["units"] == 17 and driver["fingers"] == 136, driver["units"]
    driver = driver_of(plan, kit_with(("ss_hot", "nmos", (2171.61, 1779.92, 1532.74))))
    assert driver["units"] == 18 and driver["fingers"] == 144, driver["units"]


def test_driver_units_at_every_boundary():
    plan = plan_with(("moves", "driver", "2.25"))
    quiet = ((1100.0, 1050.0, 1010.0), (1100.0, 1060.0, 1030.0))
    wrong = []
    for units in range(10, 25):
        change = round(units * 8 * 2.88, 2)
        for extra, wanted in ((0.0, units), (0.01, units + 1)):
            low = round(1779.92 + change + extra, 2)
            rows = {"tt": quiet, "ss_hot": ((low, 1779.92, 1729.92), quiet[1]),
                    "ff_cold": quiet}
            found = driver_of(plan, kit_of(rows, "kit_boundary.toml"))
            if found["units"] != wanted:
                wrong.append(f"{low:.2f} ohm gives {found['units']} units, not {wanted}")
    assert not wrong, "; ".join(wrong)


# A change of 10 ohm a step keeps the chain within three stages even at
# a margin of 0.99 (39 units).
def test_driver_limits():
    small = ((1110.0, 1100.0, 1095.0), (1105.0, 1100.0, 1096.0))
    kit = kit_of({"tt": small, "ss_hot": small, "ff_cold": small}, "kit_small.toml")
    driver = driver_of(plan_with(("driver", "margin", "0.99")), kit)
    assert driver["units"] == 39, driver["units"]
    refused(lambda: driver_of(plan_with(("driver", "margin", "1.0"))), "margin = 1.0")
    driver_of(plan_with(("driver", "unit_drive", "8")))
    refused(lambda: driver_of(plan_with(("driver", "unit_drive", "9"))), "unit_drive = 9")


# The largest change of 310 ohm needs 14 units at the committed budget,
# and the 300 ohm change beside it needs 13.
def test_driver_worst_in_both_orders():
    quiet = ((1100.0, 1050.0, 1010.0), (1100.0, 1060.0, 1030.0))
    first = (1610.0, 1300.0, 1100.0)
    second = (1510.0, 1310.0, 1000.0)
    other_first = (1500.0, 1200.0, 1000.0)
    other_second = (1400.0, 1200.0, 900.0)
    arrangements = []
    for corner, idle in (("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")):
        for step, (worst_row, other_row) in enumerate(((first, other_first),
                                                        (second, other_second))):
            for device in ("nmos", "pmos"):
                pair = (worst_row, other_row) if device == "nmos" else (other_row, worst_row)
                rows = {"tt": quiet, corner: pair, idle: quiet}
                supplies = (1.08, 1.20) if step == 0 else (1.20, 1.32)
                arrangements.append(((corner, device) + supplies, rows))
    for index, (where, rows) in enumerate(arrangements):
        driver = driver_of(kit=kit_of(rows, f"kit_order_{index}.toml"))
        assert abs(driver["worst"] - 310.0) < 1e-6, (where, driver["worst"])
        assert driver["worst_at"] == where, (where, driver["worst_at"])
        assert driver["units"] == 14, (where, driver["units"])


def chain_fingers(driver):
    return [drive * multiplier for drive, multiplier in driver["chain"]] + [driver["fingers"]]


def test_driver_chain_hand_figure():
    driver = driver_of()
    assert driver["chain"] == HAND_CHAIN, driver["chain"]
    fingers = chain_fingers(driver)
    ratios = [after / before for before, after in zip(fingers, fingers[1:])]
    assert abs(max(ratios) - HAND_RATIO_MAX) < 1e-9, ratios


# 6.4 and 135.9 keep three stages. 6.39 needs five and 136 needs one, and
# the schematic holds exactly three.
def test_driver_chain_within_fanout():
    for fanout in ("9", "6.4", "16", "135.9"):
        driver = driver_of(plan_with(("driver", "fanout_max", fanout)))
        fingers = chain_fingers(driver)
        ratios = [after / before for before, after in zip(fingers, fingers[1:])]
        assert max(ratios) <= float(fanout), (fanout, fingers)
        assert len(driver["chain"]) == size.DRIVER_STAGES, (fanout, driver["chain"])
        assert len(fingers) % 2 == 0, f"{len(fingers)} inversions"


def test_driver_chain_past_schematic_fails():
    for fanout, stages in (("6.39", 5), ("4", 5), ("3", 7), ("136", 1), ("200", 1)):
        plan = plan_with(("driver", "fanout_max", fanout))
        refused(lambda: driver_of(plan), f"needs {stages} stages", "schematic holds 3")


def test_driver_fanout_below_two_fails():
    refused(lambda: driver_of(plan_with(("driver", "fanout_max", "1.99"))),
            "fanout_max = 1.99 is below 2")
    message = refused(lambda: driver_of(plan_with(("driver", "fanout_max", "2"))), "driver")
    assert "below 2" not in message, message


def test_driver_fanout_below_one():
    def limited():
        resource.setrlimit(resource.RLIMIT_CPU, (1, 1))
        resource.setrlimit(resource.RLIMIT_AS, (1 << 30, 1 << 30))
    plan = plan_with(("driver", "fanout_max", "0.5"))
    result = subprocess.run([sys.executable, os.path.join(TOP, "sizing", "size.py"),
                             "--plan", plan, "--out", os.path.join(SCRATCH.name, "fan.tcl")],
                            capture_output=True, text=True, preexec_fn=limited)
    assert result.returncode == 1 and result.stderr.startswith("size: "), \
        f"exit {result.returncode}, stderr '{result.stderr[-200:]}'"


def test_driver_flat_kit_table():
    flat = ((1000.0, 1000.0, 1000.0), (1000.0, 1000.0, 1000.0))
    kit = kit_of({"tt": flat, "ss_hot": flat, "ff_cold": flat}, "kit_flat.toml")
    try:
        driver = driver_of(kit=kit)
    except SizingError:
        return
    assert driver["units"] >= 1, driver["units"]


# ---- comparator ------------------------------------------------------

def test_comparator_hand_figure():
    comp = comparator_of()
    area, _ = hand_comparator(10.0)
    assert abs(area - HAND_CHOPPED_UM2) < 0.1, area
    assert comp["mode"] == "chopped", comp["mode"]
    assert abs(comp["options"]["chopped"]["area_um2"] - HAND_CHOPPED_UM2) < 0.1, comp["options"]
    assert comp["area_max_um2"] == HAND_AREA_MAX_UM2, comp["area_max_um2"]
    assert HAND_AREA_MAX_UM2 / (2.0 * 4 * 3.0) == HAND_WN
    assert comp["wn"] == HAND_WN and comp["wp"] == HAND_WP, (comp["wn"], comp["wp"])
    assert comp["l"] == 2.0 and comp["fingers"] == 4, (comp["l"], comp["fingers"])


def test_comparator_capped_offset_hand_figure():
    chosen = comparator_of()["chosen"]
    assert chosen["offset_met"] is False, chosen
    assert chosen["area_um2"] == HAND_AREA_MAX_UM2, chosen["area_um2"]
    assert abs(chosen["sigma_capped_mv"] - HAND_SIGMA_MV) < 0.001, chosen["sigma_capped_mv"]
    assert abs(chosen["node_capped_mv"] - HAND_NODE_MV) < 0.01, chosen["node_capped_mv"]
    sigma = 0.647 * math.sqrt(120.0) / math.sqrt(6.0)
    assert abs(sigma * 3.0 / (0.995 / 5.386) / HAND_NODE_MV - 1.0) < 0.001, sigma


def test_comparator_not_met_is_reported():
    code, printed, errors = main_of()
    assert code == 0, errors
    lines = [line for line in printed.splitlines() if "NOT MET" in line]
    assert len(lines) == 1, printed
    for words in ("needs 132.5 um2 a side", "6 um2 is the most", "47.0 mV at the node",
                  "sigma 2.89 mV"):
        assert words in lines[0], (words, lines[0])


# The offset needs 132.47 um2 a side, so a cap of 132.4 leaves it just
# open (about 10.0 mV at the node) and 132.5 meets it. Its wp of 11.04 um
# is beyond the preamp generator, so the report is checked without one.
def test_comparator_area_cap_both_sides():
    area, _ = hand_comparator(10.0)
    below = comparator_of(plan_with(("comparator", "area_max_um2", "132.4")))
    chosen = below["chosen"]
    assert chosen["offset_met"] is False and chosen["area_um2"] == 132.4, chosen
    assert 10.0 < chosen["node_capped_mv"] < 10.01, chosen["node_capped_mv"]
    assert below["wn"] == 5.52, below["wn"]
    plan = plan_with(("comparator", "area_max_um2", "132.5"))
    above = comparator_of(plan)
    chosen = above["chosen"]
    assert chosen["offset_met"] is True and "node_capped_mv" not in chosen, chosen
    assert abs(chosen["area_um2"] - area) < 1e-9, chosen["area_um2"]
    assert above["wn"] == 5.52 and above["wp"] == 11.04, (above["wn"], above["wp"])
    plan = size.load(plan)
    lines = size.report(plan, driver_of(), size.check_attenuator(plan), above)
    assert not [line for line in lines if "NOT MET" in line], lines
    plan = size.load(plan_with(("comparator", "area_max_um2", "132.4")))
    lines = size.report(plan, driver_of(), size.check_attenuator(plan), below)
    assert len([line for line in lines if "NOT MET" in line]) == 1, lines


def test_comparator_area_cap_garbled_fails():
    for value in ('"6"', "0.0", "-6.0", "nan"):
        plan = plan_with(("comparator", "area_max_um2", value))
        refused_everywhere(plan, size.KIT, "area_max_um2", "is not a number above 0")
    text = read(size.PLAN).replace("area_max_um2", "# area_max_um2", 1)
    refused_everywhere(scratch(text, "plan_no_cap.toml"), size.KIT, "area_max_um2 = None")


def test_comparator_chopped_over_area_fails():
    area, _ = hand_comparator(10.0)
    plan = plan_with(("comparator", "circuit_area_um2", f"{2 * area * 0.999:.1f}"))
    refused(lambda: comparator_of(plan), "comparator: even chopped", "10 mV", "um2 of circuits")
    plan = plan_with(("comparator", "circuit_area_um2", f"{2 * area * 1.001:.1f}"))
    assert comparator_of(plan)["mode"] == "chopped"


def test_comparator_area_message_is_consistent():
    area, _ = hand_comparator(10.0)
    budget = 2 * area * 0.999
    plan = plan_with(("comparator", "circuit_area_um2", f"{budget:.1f}"))
    message = refused(lambda: comparator_of(plan), "um2")
    named = [float(figure) for figure in re.findall(r"([\d.]+) um2", message)]
    assert any(figure > budget for figure in named[:-1]), \
        f"no need in '{message}' is beyond the budget it names"


def test_comparator_chopped_tiny_offset_fails():
    plan = plan_with(("comparator", "offset_chopped_mv", "0.5"))
    message = refused(lambda: comparator_of(plan), "comparator: even chopped", "um2 of circuits")
    assert "inf" not in message, message


# An unchopped offset of 8 mV with a loose load share.
UNCHOPPED = (("comparator", "offset_unchopped_mv", "8.0"),
             ("budget", "load_pct", "2.0"))


def test_comparator_unchopped_chosen():
    comp = comparator_of(plan_with(*UNCHOPPED))
    assert comp["mode"] == "unchopped", comp["reason"]
    code, _, errors = main_of(plan_with(*UNCHOPPED))
    assert code == 0, errors
    chopped = tcl(f"lappend auto_path {TOP}/tcl\npackage require lazuli\n"
                  f"source {SCRATCH.name}/sizes.tcl\nputs [lazuli::size chopped]\n")
    assert chopped == "0", chopped


def test_comparator_just_past_load_share_chops():
    _, load_pct = hand_comparator(8.0)
    for factor, wanted in ((0.999, "chopped"), (1.001, "unchopped")):
        plan = plan_with(UNCHOPPED[0], ("budget", "load_pct", f"{load_pct * factor:.4f}"))
        comp = comparator_of(plan)
        assert comp["mode"] == wanted, (factor, comp["reason"])
        if wanted == "chopped":
            assert "constant-load bound" in comp["reason"], comp["reason"]


def test_comparator_just_past_area_share_chops():
    area, _ = hand_comparator(8.0)
    for factor, wanted in ((0.999, "chopped"), (1.001, "unchopped")):
        plan = plan_with(*UNCHOPPED, ("comparator", "circuit_area_um2",
                                      f"{2 * area * factor:.1f}"))
        comp = comparator_of(plan)
        assert comp["mode"] == wanted, (factor, comp["reason"])
        if wanted == "chopped":
            assert "um2 of gate on each input" in comp["reason"], comp["reason"]


def test_latch_strength_hand_figure():
    comp = comparator_of()
    assert (comp["latch_wn"], comp["latch_wp"], comp["latch_l"]) == (0.15, 0.3, 0.13), comp
    assert abs(comp["latch_strength"] - HAND_LATCH) < 0.001, comp["latch_strength"]
    assert abs((0.15 * 2 / 0.13) / (0.25 * 4 / 2) - HAND_LATCH) < 0.001


# The strength is 4.6154 to five figures.
def test_latch_strength_limit():
    comp = comparator_of(plan_with(("comparator", "latch_strength_max", "4.6154")))
    assert comp["latch_wn"] == 0.15 and comp["latch_strength"] <= 4.6154, comp["latch_strength"]
    plan = plan_with(("comparator", "latch_strength_max", "4.6153"))
    refused(lambda: comparator_of(plan), "least latch", "4.62 of", "above 4.6153")


# A larger preamplifier weakens the least latch against it, so the ratio
# falls as the cap rises.
def test_latch_strength_follows_the_preamplifier():
    small = comparator_of(plan_with(("comparator", "area_max_um2", "3.6")))
    large = comparator_of(plan_with(("comparator", "area_max_um2", "12.0")))
    assert (small["wn"], large["wn"]) == (0.15, 0.5), (small["wn"], large["wn"])
    assert small["latch_strength"] > HAND_LATCH > large["latch_strength"], \
        (small["latch_strength"], large["latch_strength"])
    refused(lambda: comparator_of(plan_with(("comparator", "area_max_um2", "3.0"))),
            "least latch", "8.88 of", "above 8")


# ---- Q-path load -----------------------------------------------------

def qpath_load(plan=size.PLAN):
    plan = size.load(plan)
    cells, _ = size.records(plan, size.size_driver(plan, size.load(size.KIT)),
                            size.size_comparator(plan))
    found = [parameters for generator, role, parameters in cells if role == "qpath_load"]
    assert len(found) == 1, found
    assert found[0]["array"] == 2, found[0]
    return found[0]["c"]


def test_qpath_load_hand_figure():
    series = 500.0 * (200.0 * 600.0 / 800.0) / (500.0 + 150.0)
    assert abs(series - HAND_SERIES_FF) < 0.05, series
    assert qpath_load() == HAND_QPATH_FF, qpath_load()


# The series value rounds to 115 fF, so a floor of 114.9 gives 115 and a
# floor of 115.1 gives the floor. A C of 2 pF makes it 139.5 fF (140 fF).
def test_qpath_load_both_sides_of_floor():
    for floor, wanted in (("114.9", 115.0), ("115.1", 115.1), ("128.0", 128.0)):
        found = qpath_load(plan_with(("driver", "least_pair_ff", floor)))
        assert found == wanted, (floor, found)
    found = qpath_load(plan_with(("filter", "c_ff", "2000.0"),
                                 ("driver", "least_pair_ff", "114.9")))
    assert found == 140.0, found


def test_qpath_load_garbled_floor_fails():
    for value in ('"128"', "0.0", "-128.0"):
        plan = plan_with(("driver", "least_pair_ff", value))
        refused(lambda: qpath_load(plan), "least_pair_ff", "is not a number above 0")
        code, _, errors = main_of(plan)
        assert code == 1 and "least_pair_ff" in errors, errors


# ---- missing and damaged inputs --------------------------------------

def test_missing_files_fail():
    nothing = os.path.join(SCRATCH.name, "nothing.toml")
    refused_everywhere(nothing, size.KIT, "nothing.toml: cannot be read")
    refused_everywhere(size.PLAN, nothing, "nothing.toml: cannot be read")


def test_garbled_toml_fails():
    refused_everywhere(case("garbled.toml"), size.KIT, "garbled.toml: not TOML")
    refused_everywhere(size.PLAN, case("garbled.toml"), "garbled.toml: not TOML")


def test_non_utf8_file_fails():
    # written here, because a Latin-1 byte in a committed file trips tools that read the tree
    path = os.path.join(SCRATCH.name, "latin1.toml")
    with open(size.PLAN, "rb") as handle:
        text = handle.read()
    with open(path, "wb") as handle:
        handle.write(text.replace(b"# ---- supply", "# ---- supply \u00e9".encode("latin-1"), 1))
    refused_everywhere(path, size.KIT, "latin1.toml")


def test_missing_table_fails():
    refused_everywhere(plan_without("budget"), size.KIT, "plan: no table [budget]")
    refused_everywhere(plan_without("inverter_pair"), size.KIT, "no table [inverter_pair]")
    refused_everywhere(size.PLAN, case("kit_no_ss_hot.toml"), "no table [ss_hot]")


def test_bad_values_fail():
    for value in ('"60k"', "-60000.0", "0.0", "nan", "inf", "true"):
        refused_everywhere(plan_with(("filter", "r_ohm", value)), size.KIT,
                           "r_ohm", "is not a number above 0")
    refused_everywhere(plan_with(("inverter_pair", "sigma_mv", "-0.647")), size.KIT,
                       "sigma_mv = -0.647")
    refused_everywhere(size.PLAN, case("kit_text.toml"), "nmos = '1779.92'")
    refused_everywhere(size.PLAN, case("kit_negative.toml"), "pmos = -2379.85")


def test_wrong_length_fails():
    refused_everywhere(size.PLAN, case("kit_two_supplies.toml"), "supplies must list 3")
    refused_everywhere(size.PLAN, case("kit_short_row.toml"), "ss_hot: nmos must list 3")
    refused_everywhere(size.PLAN, case("kit_long_row.toml"), "ff_cold: pmos must list 3")


def test_fractional_counts_fail():
    for section, key in (("driver", "unit_drive"), ("comparator", "fingers")):
        plan = plan_with((section, key, "0.5"))
        try:
            every_step(plan)
        except SizingError:
            continue
        except Exception as error:
            raise AssertionError(f"{key} = 0.5 raises {type(error).__name__}: {error}")
        raise AssertionError(f"{key} = 0.5 is taken")


# ---- sizes file ------------------------------------------------------

def test_sizes_file_sources():
    out = os.path.join(SCRATCH.name, "written", "sizes.tcl")
    code, printed, errors = main_of(out=out)
    assert code == 0, errors
    assert f"size: wrote {out}" in printed, printed
    found = tcl(f"lappend auto_path {TOP}/tcl\npackage require lazuli\nsource {out}\n"
                "puts [list [lazuli::size driver_final_m] [lazuli::size chopped] "
                "[lazuli::size preamp wn] [lazuli::size driver_final drive]]\n"
                "puts [list [lazuli::size qpath_load c] [lazuli::size acquisition_low_hz] "
                "[lazuli::size acquisition_high_hz]]\n"
                "foreach index {1 2 3} {puts [list [lazuli::size driver_stage$index drive] "
                "[lazuli::size driver_stage${index}_m]]}\n").splitlines()
    assert found[0].split() == [str(driver_of()["units"]), "1", str(HAND_WN), "8"], found
    assert found[0].split()[0] == str(HAND_UNITS), found
    qpath, low, high = (float(word) for word in found[1].split())
    assert qpath == HAND_QPATH_FF, found[1]
    assert abs(low / HAND_LOW_HZ - 1) < 1e-9 and abs(high / HAND_HIGH_HZ - 1) < 1e-9, found[1]
    assert [tuple(int(word) for word in line.split()) for line in found[2:]] == HAND_CHAIN, found


def test_acquisition_table_fails():
    code, _, errors = main_of(plan_without("acquisition"))
    assert code == 1 and "plan: no table [acquisition]" in errors, errors
    code, _, errors = main_of(plan_with(("acquisition", "high_ratio", '"2.4"')))
    assert code == 1 and "high_ratio = '2.4' is not a number above 0" in errors, errors


# A cap of 1.68 um2 asks for wn 0.07 um, and a loose latch limit lets
# that reach the preamp generator.
def test_generator_refusal_fails():
    plan = plan_with(("comparator", "area_max_um2", "1.68"),
                     ("comparator", "latch_strength_max", "17.0"))
    out = os.path.join(SCRATCH.name, "refused", "sizes.tcl")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out, "w") as handle:
        handle.write("# earlier sizes\n")
    words = ("the generators refuse a size", "preamp: parameter wn = 0.07 is below its minimum")
    comp = comparator_of(plan)
    driver = driver_of(plan)
    cells, values = size.records(size.load(plan), driver, comp)
    refused(lambda: size.write_sizes(out, cells, values), *words)
    code, _, errors = main_of(plan, out=out)
    assert code == 1 and errors.startswith("size: "), errors
    for word in words:
        assert word in errors, errors
    assert read(out) == "# earlier sizes\n", "the earlier sizes file was replaced"
    assert not os.path.exists(out + ".partial"), "a partial file is left"


# ---- runner ----------------------------------------------------------

TESTS = [
    test_attenuator_at_limit_passes,
    test_attenuator_just_above_limit_fails,
    test_attenuator_just_below_limit_passes,
    test_attenuator_node_range_fails,
    test_driver_hand_figure,
    test_kit_matches_ngspice,
    test_driver_units_at_boundary,
    test_driver_units_at_every_boundary,
    test_driver_limits,
    test_driver_worst_in_both_orders,
    test_driver_chain_hand_figure,
    test_driver_chain_within_fanout,
    test_driver_chain_past_schematic_fails,
    test_driver_fanout_below_two_fails,
    test_driver_fanout_below_one,
    test_driver_flat_kit_table,
    test_comparator_hand_figure,
    test_comparator_capped_offset_hand_figure,
    test_comparator_not_met_is_reported,
    test_comparator_area_cap_both_sides,
    test_comparator_area_cap_garbled_fails,
    test_comparator_chopped_over_area_fails,
    test_comparator_area_message_is_consistent,
    test_comparator_chopped_tiny_offset_fails,
    test_comparator_unchopped_chosen,
    test_comparator_just_past_load_share_chops,
    test_comparator_just_past_area_share_chops,
    test_latch_strength_hand_figure,
    test_latch_strength_limit,
    test_latch_strength_follows_the_preamplifier,
    test_qpath_load_hand_figure,
    test_qpath_load_both_sides_of_floor,
    test_qpath_load_garbled_floor_fails,
    test_missing_files_fail,
    test_garbled_toml_fails,
    test_non_utf8_file_fails,
    test_missing_table_fails,
    test_bad_values_fail,
    test_wrong_length_fails,
    test_fractional_counts_fail,
    test_sizes_file_sources,
    test_acquisition_table_fails,
    test_generator_refusal_fails,
]


def main():
    os.environ.update(PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2",
                      OMP_NUM_THREADS="1")
    passed, misses, failures = runner.run(TESTS, MISSES)
    print(f"{passed} passed, {misses} listed misses, {failures} failed")
    SCRATCH.cleanup()
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
