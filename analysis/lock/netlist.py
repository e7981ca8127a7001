# ----------------------------------------------------------------------
# netlist.py  passive subcircuits read and flattened
# ----------------------------------------------------------------------

import re

from kit import LockError

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
PRIMITIVES = {"rsil": 3, "rppd": 3, "rhigh": 3, "cap_cmim": 2,
              "sg13_lv_nmos": 4, "sg13_lv_pmos": 4}


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise LockError(f"{where}: '{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


# ---- subcircuits --------------------------------------------------------

class Subcircuit:
    def __init__(self, name, ports, lines, where):
        self.name, self.ports, self.lines, self.where = name, ports, lines, where


def subcircuits(text, where):
    found = {}
    lines = join_continuations(text)
    current = None
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise LockError(f"{where} line {number}: .subckt inside {current.name}")
            if len(words) < 2:
                raise LockError(f"{where} line {number}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports, [], where)
        elif head == ".ends":
            if current is None:
                raise LockError(f"{where} line {number}: .ends without .subckt")
            found[current.name] = current
            current = None
        elif current is not None:
            current.lines.append((number, line))
    if current is not None:
        raise LockError(f"{where}: subcircuit {current.name} has no .ends")
    if not found:
        raise LockError(f"{where}: no subcircuit")
    return found


def join_continuations(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


# ---- elements -----------------------------------------------------------

# Flattened elements of one subcircuit instance: ("R", a, b, ohms),
# ("C", a, b, farads), ("rsil", a, b, body, params) and
# ("cmim", plus, minus, params), with nodes named by their path.
def flatten(library, name, nodes, prefix=""):
    if name not in library:
        raise LockError(f"no subcircuit {name} among {', '.join(sorted(library))}")
    cell = library[name]
    if len(nodes) != len(cell.ports):
        raise LockError(f"{cell.where}: {name} has {len(cell.ports)} ports, "
                        f"{len(nodes)} connected")
    local = dict(zip(cell.ports, nodes))

    def node(text):
        if text == "0" or text.lower() == "gnd":
            return "0"
        return local.get(text, prefix + text)

    elements = []
    for number, line in cell.lines:
        words = line.split()
        where = f"{cell.where} line {number}"
        letter = words[0][0].upper()
        if words[0].startswith("."):
            raise LockError(f"{where}: '{words[0]}' inside a subcircuit is not read")
        if letter in "RC":
            if len(words) != 4:
                raise LockError(f"{where}: '{line}' is not 'NAME A B VALUE'")
            value = spice_number(words[3], where)
            if value <= 0:
                raise LockError(f"{where}: '{line}' has no positive value")
            elements.append((letter, node(words[1]), node(words[2]), value))
        elif letter == "X":
            pins = [word for word in words[1:] if "=" not in word]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, text = word.partition("=")
                    params[key.lower()] = spice_number(text, where)
            model = pins.pop()
            if model in PRIMITIVES:
                if len(pins) != PRIMITIVES[model]:
                    raise LockError(f"{where}: {model} takes {PRIMITIVES[model]} nodes")
                for key in ("w", "l"):
                    if key not in params:
                        raise LockError(f"{where}: {model} without {key}")
                kind = {"cap_cmim": "cmim"}.get(model, model)
                elements.append((kind, *[node(pin) for pin in pins], params))
            else:
                elements += flatten(library, model, [node(pin) for pin in pins],
                                    prefix + words[0] + ".")
        else:
            raise LockError(f"{where}: '{words[0]}' is not a resistor, capacitor or subcircuit")
    return elements


def rename(text, old, new):
    return re.sub(rf"^(\.subckt\s+){re.escape(old)}\b", rf"\g<1>{new}", text, count=1,
                  flags=re.M | re.I).replace(f".ends {old}", f".ends {new}")
