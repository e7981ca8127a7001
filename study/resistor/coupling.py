# ----------------------------------------------------------------------
# coupling.py  the PPF pair's extracted capacitance and its effect
# ----------------------------------------------------------------------

import math
import os
import re
import sys

import arith
from arith import StudyError
from runs import MODELS, folder_for, ngspice, write

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(
    os.path.abspath(__file__)))), "analysis", "lock"))

TEMPS = [-40.0, -10.0, 27.0, 55.0, 85.0]
VARIANTS = ("ideal", "schematic", "extracted", "attached")
IDEAL_OHMS = 60000.0
IDEAL_BOUND = 0.002


# Layer figures of the SG13G2 Process Specification (section 1.1,
# Fig. 1.1.2, and section 2.16): shallow trench 400 nm of oxide with a
# relative permittivity of 3.95 under the poly, gate poly 160 nm thick,
# and the dielectric around it 4.1.
EPSILON_0 = 8.854                  # aF/um
STI_UM, STI_EPSILON = 0.400, 3.95
POLY_UM, ILD_EPSILON = 0.160, 4.1


# ---- extracted netlist --------------------------------------------------

def subcircuit(text, name, path):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text, re.M | re.S)
    if not match:
        raise StudyError(f"{path}: no subcircuit {name}")
    return match.group(0)


# Each poly body that Magic extracts as a node of its own is tied to
# ground through 1e15 ohm, which is how the floating body nodes are told
# from the wiring.
def parse_extracted(path, cell):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError:
        raise StudyError(f"{path}: the extracted PPF pair is missing; run make test first") from None
    body = subcircuit(text, cell, path)
    floating = set(re.findall(r"^Rfloat\S*\s+(\S+)\s+0\s+1e15\s*$", body, re.M))
    if not floating:
        raise StudyError(f"{path}: no floating body node")
    capacitors = []
    for number, line in enumerate(body.splitlines(), 1):
        if not line.startswith("C"):
            continue
        words = line.split()
        if len(words) != 4:
            raise StudyError(f"{path}: capacitor line '{line}' is not 'NAME A B VALUE'")
        capacitors.append((words[1], words[2], arith.number(words[3], f"{path} {words[0]}")))
    if not capacitors:
        raise StudyError(f"{path}: no capacitor")
    return body, floating, capacitors


def kind(node, floating):
    if node in floating:
        return "body"
    if node == "SUB" or node.startswith("SUB__"):
        return "SUB"
    return "wire"


# The bodies in column order, from the chain that their mutual couplings
# form, turned so that the body named with the smaller x comes first.
def body_order(floating, capacitors, columns, path):
    neighbours = {node: {} for node in floating}
    for a, b, value in capacitors:
        if a in floating and b in floating:
            neighbours[a][b] = neighbours[a].get(b, 0.0) + value
            neighbours[b][a] = neighbours[b].get(a, 0.0) + value
    if len(floating) != columns:
        raise StudyError(f"{path}: {len(floating)} floating bodies for {columns} columns")
    ends = [node for node, links in neighbours.items() if len(links) == 1]
    if len(ends) != 2 or any(len(links) > 2 for links in neighbours.values()):
        raise StudyError(f"{path}: the body couplings do not form one row of columns")
    order = [min(ends, key=body_x)]
    while len(order) < columns:
        following = [node for node in neighbours[order[-1]] if node not in order]
        if len(following) != 1:
            raise StudyError(f"{path}: the body couplings break off after {len(order)} columns")
        order.append(following[0])
    if body_x(order[0]) == body_x(order[-1]):
        raise StudyError(f"{path}: the body row cannot be turned from its node names")
    return order, neighbours


def body_x(node):
    match = re.match(r"net_(-?\d+)_", node)
    if not match:
        raise StudyError(f"the body node {node} carries no x in its name")
    return int(match.group(1))


# ---- closed-form capacitance -----------------------------------------------

def elliptic_k(modulus):
    a, b = 1.0, math.sqrt(1.0 - modulus * modulus)
    for _ in range(40):
        a, b = (a + b) / 2.0, math.sqrt(a * b)
    return math.pi / (2.0 * a)


# Body to substrate over the trench (aF/um2), and body to body across a
# space s between bodies w wide (aF/um): the coplanar strips of the
# conformal map, ε K(k')/K(k) with k = s/(s + 2w), and the plate between
# the poly's own sides, ε t/s.
def closed_form_estimate(w, space):
    area = EPSILON_0 * STI_EPSILON / STI_UM
    k = space / (space + 2.0 * w)
    strips = EPSILON_0 * ILD_EPSILON * elliptic_k(math.sqrt(1.0 - k * k)) / elliptic_k(k)
    plate = EPSILON_0 * ILD_EPSILON * POLY_UM / space
    return dict(area_af_um2=area, strips_af_um=strips, plate_af_um=plate)


# The model card's own capacitance of one segment (fF), the sum of what
# the card puts at its two ends, as the lock-frequency derivation reads it.
def model_capacitance(models, w, l):
    from kit import Resistor
    _, end = Resistor("rsil", "typ", models).element(w, l)
    return 2.0 * end * 1e15


# ---- the study ----------------------------------------------------------

class Study:
    def __init__(self, work, pair, top):
        self.work, self.pair = work, pair
        self.cell = pair["cell"]
        self.extracted_path = os.path.join(top, "build", "signoff", "primitives", "netlists",
                                           f"{self.cell}.spice")
        extracted, self.floating, self.capacitors = parse_extracted(self.extracted_path, self.cell)
        self.columns = pair["columns"]
        self.order, self.neighbours = body_order(self.floating, self.capacitors,
                                                 len(self.columns), self.extracted_path)
        with open(pair["netlist"]) as handle:
            schematic = subcircuit(handle.read(), self.cell, pair["netlist"])
        self.netlists = {
            "schematic": rename(schematic, self.cell, "ppf_schematic"),
            "extracted": rename(extracted, self.cell, "ppf_extracted"),
            "attached":  rename(self.attach(schematic), self.cell, "ppf_attached"),
            "ideal":     ideal(),
        }

    # Each body-to-body coupling moves onto the two columns' heads, half
    # at the bottom and half at the top, because a segment's potential
    # runs between its two heads.
    def attach(self, schematic):
        ends = {index: (bottom, top) for index, bottom, top in self.pair["ends"]}
        position = {node: index for index, node in enumerate(self.order)}
        lines = []
        count = 0
        for node in self.order:
            for other, value in sorted(self.neighbours[node].items()):
                i, j = position[node], position[other]
                if i >= j:
                    continue
                for end in (0, 1):
                    count += 1
                    lines.append(f"Cbody{count} {ends[i][end]} {ends[j][end]} {value / 2.0:.6e}")
        return schematic.replace("\n.ends", "\n" + "\n".join(lines) + "\n.ends", 1)

    def tasks(self):
        return [((variant,), self.run, variant) for variant in VARIANTS]

    def run(self, variant):
        folder = folder_for(self.work, f"coupling_{variant}")
        netlist = os.path.join(folder, "pair.spice")
        with open(netlist, "w") as handle:
            handle.write(self.netlists[variant] + "\n")
        name = f"ppf_{variant}"
        lines = [f"* polyphase filter of the {variant} pair, phase at -90 degrees",
                 ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
                 f".include {netlist}", f".include {self.pair['cap_netlist']}",
                 "VP p 0 dc 0.6 ac 0.5", "VN pb 0 dc 0.6 ac -0.5",
                 f"XR p o1 pb o2 0 {name}",
                 f"XC o1 pb o2 p 0 {self.pair['cap_cell']}",
                 ".control", "set numdgt=12", "set height=100000",
                 f"let temps = vector({len(TEMPS)})", f"let freqs = vector({len(TEMPS)})",
                 "let k = 0",
                 "foreach t " + " ".join(f"{t:g}" for t in TEMPS),
                 "  set temp = $t",
                 "  ac dec 10 1e6 2e7",
                 "  let phase = 180/pi*cph(v(o1)-v(o2))",
                 "  meas ac coarse when phase=-90",
                 "  let low = coarse*0.96",
                 "  let high = coarse*1.04",
                 "  ac lin 81 $&low $&high",
                 "  let phase = 180/pi*cph(v(o1)-v(o2))",
                 "  meas ac fine when phase=-90",
                 "  let temps[k] = $t",
                 "  let freqs[k] = fine",
                 "  let k = k + 1",
                 "end", "print temps freqs", ".endc", ".end"]
        write(folder, "ac.sp", lines)
        log = ngspice(folder, "ac.sp")
        temps, freqs = arith.printed_table(log, ("temps", "freqs"), len(TEMPS))
        if temps != TEMPS:
            raise StudyError(f"{log}: the temperatures differ from the deck's")
        return freqs, self.resistance(folder, netlist, name)

    # Resistors A and B at 27 C, in a deck of their own, because a second
    # copy of the extracted pair in the filter's deck slows every AC point.
    def resistance(self, folder, netlist, name):
        lines = [f"* resistors A and B of the {name} pair",
                 ".lib cornerRES.lib res_typ", f".include {netlist}",
                 f"XD d 0 e 0 0 {name}",
                 "VD d 0 dc 0.01", "VE e 0 dc 0.01",
                 ".control", "set numdgt=12", "set height=100000",
                 "let sides = vector(2)", "let ohms = vector(2)",
                 "op",
                 "let ohms[0] = 0.01/(-i(VD))", "let ohms[1] = 0.01/(-i(VE))",
                 "print sides ohms", ".endc", ".end"]
        write(folder, "resistance.sp", lines)
        log = ngspice(folder, "resistance.sp")
        _, ohms = arith.printed_table(log, ("sides", "ohms"), 2)
        return ohms

    def figures(self, results):
        frequency = {variant: results[("coupling", variant)][0] for variant in VARIANTS}
        ohms = {variant: results[("coupling", variant)][1] for variant in VARIANTS}
        figures = {"cell": self.cell, "temps": TEMPS, "frequency": frequency, "ohms": ohms,
                   "tc1": {}}

        # the measurement against 1/(2 pi R C) on plain resistors
        capacitance = self.pair["cap_ff"] * 1e-15
        expected = 1.0 / (2.0 * math.pi * IDEAL_OHMS * capacitance)
        measured = frequency["ideal"][TEMPS.index(27.0)]
        if abs(measured / expected - 1.0) > IDEAL_BOUND:
            raise StudyError(f"the plain-resistor filter reads {measured:.6g} Hz at -90 degrees, "
                             f"1/(2 pi R C) gives {expected:.6g} Hz")
        figures["ideal_expected"] = expected
        figures["cap_cell"] = self.pair["cap_cell"]
        figures["capacitance"] = capacitance
        for variant in VARIANTS:
            periods = [1.0 / f for f in frequency[variant]]
            _, tc1, tc2 = arith.temperature_coefficients(TEMPS, periods)
            figures["tc1"][variant] = tc1
        middle = TEMPS.index(27.0)
        base = frequency["schematic"][middle]
        figures["move_pct"] = {v: (frequency[v][middle] / base - 1.0) * 100.0 for v in VARIANTS}
        figures["tc_move_pct"] = {v: (figures["tc1"][v] / figures["tc1"]["schematic"] - 1.0) * 100.0
                                  for v in VARIANTS}

        # capacitance by kind, and the body couplings by the columns they join
        sums = {}
        for a, b, value in self.capacitors:
            key = "-".join(sorted((kind(a, self.floating), kind(b, self.floating))))
            total, count = sums.get(key, (0.0, 0))
            sums[key] = (total + value, count + 1)
        figures["sums"] = sums
        joins = {}
        position = {node: index for index, node in enumerate(self.order)}
        for a, b, value in self.capacitors:
            if a in self.floating and b in self.floating:
                letters = "".join(sorted(self.columns[position[a]] + self.columns[position[b]]))
                total, count = joins.get(letters, (0.0, 0))
                joins[letters] = (total + value, count + 1)
        figures["joins"] = joins
        w, l = self.pair["w"], self.pair["l"]
        figures["estimate"] = closed_form_estimate(w, self.pair["space"])
        figures["model_ff"] = model_capacitance(MODELS, w, l)
        figures["w"], figures["l"], figures["space"] = w, l, self.pair["space"]
        return figures


def ideal():
    return "\n".join([".subckt ppf_ideal A1 A2 B1 B2 SUB",
                      f"RA A1 A2 {IDEAL_OHMS:g}", f"RB B1 B2 {IDEAL_OHMS:g}", ".ends ppf_ideal"])


def rename(text, old, new):
    return re.sub(rf"^(\.subckt\s+){re.escape(old)}\b", rf"\g<1>{new}", text, count=1, flags=re.M) \
        .replace(f".ends {old}", f".ends {new}")
