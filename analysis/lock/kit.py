# ----------------------------------------------------------------------
# kit.py  rsil and cmim values from the kit's model cards
# ----------------------------------------------------------------------

import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(HERE)), "study", "resistor"))

from arith import StudyError, number              # noqa: E402
from runs import MODELS                           # noqa: E402

T_NOMINAL = 27.0


class LockError(StudyError):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise LockError(f"{path}: cannot be read ({error.strerror})") from None


def section(text, start, end, path):
    match = re.search(rf"^{start}\s*$(.*?)^{end}", text, re.M | re.S | re.I)
    if not match:
        raise LockError(f"{path}: no section {start.strip()}")
    return match.group(1)


def value(block, key, path, where):
    match = re.search(rf"^[+.\s]*(?:param\s+)?{key}\s*=\s*([^\s;]+)", block, re.M)
    if not match:
        raise LockError(f"{path}: {where} gives no {key}")
    text = match.group(1)
    product = re.fullmatch(r"(\S+?)\*(\S+)", text)
    if product:
        return number(product.group(1), f"{path} {where} {key}") * \
            number(product.group(2), f"{path} {where} {key}")
    return number(text, f"{path} {where} {key}")


# ---- poly resistors -------------------------------------------------------

class Resistor:
    def __init__(self, kind, corner, models=MODELS):
        corners = os.path.join(models, "cornerRES.lib")
        block = section(read(corners), rf"\.LIB\s+res_{corner}", r"\.ENDL", corners)
        self.rsh = value(block, f"rsh_{kind}", corners, f"res_{corner}")
        cards = os.path.join(models, "resistors_mod.lib")
        subckt = section(read(cards), rf"\.subckt\s+{kind}\s+1\s+2\s+bn", rf"\.ends\s+{kind}", cards)
        for key in ("kappa", "ps", "rzspec", "lhead", "cax", "cpx", "rqrc", "xw",
                    "tc1", "tc2", "tc1rc", "tc2rc"):
            setattr(self, key, value(subckt, key, cards, kind))
        match = re.search(r"^\+\s*weff\s*=\s*w\s*([-+])\s*(\S+)", subckt, re.M)
        if not match:
            raise LockError(f"{cards}: {kind} gives no weff = w + offset")
        self.weff_offset = number(match.group(2), f"{cards} {kind} weff")
        if match.group(1) == "-":
            self.weff_offset = -self.weff_offset

    # Resistance and the capacitance at each end (F) of one instance, as
    # the r3_cmc card evaluates them at low field, w and l in um.
    def element(self, w, l, b=0, m=1, postsim=0, temp=T_NOMINAL):
        w, l = w * 1e-6, l * 1e-6
        weff = w + self.weff_offset
        leff = (b + 1) * l + (2.0 / self.kappa * weff + self.ps) * b
        rz = self.rzspec / w - (self.rqrc / w if postsim else 0.0)
        delta = temp - T_NOMINAL
        body = self.rsh * leff / (weff + self.xw * 1e-6) * (1 + self.tc1 * delta + self.tc2 * delta ** 2)
        ends = 2.0 * rz * (1 + self.tc1rc * delta + self.tc2rc * delta ** 2)
        ax = 175e-18 * (1 - 1 / (1.5 * leff * 1e6 + 1)) / self.cax
        px = 115e-18 / self.cpx
        area = max(0.5 * (leff + self.lhead) * w - (w * ax * 1e-6 if postsim else 0.0), 0.0)
        perimeter = max(leff + self.lhead + w - (px * 1e-6 if postsim else 0.0), 0.0)
        # cax and cpx are F a square um and F a um
        end = self.cax * area * 1e12 + self.cpx * perimeter * 1e6
        return (body + ends) / m, end * m


# ---- cmim -------------------------------------------------------------

class Cmim:
    def __init__(self, corner, models=MODELS):
        corners = os.path.join(models, "cornerCAP.lib")
        block = section(read(corners), rf"\.LIB\s+cap_{corner}", r"\.ENDL", corners)
        self.carea = value(block, "cap_carea", corners, f"cap_{corner}")
        cards = os.path.join(models, "capacitors_mod.lib")
        text = read(cards)
        match = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", text, re.M)
        if not match:
            raise LockError(f"{cards}: no cmim_core card")
        fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", match.group(1)))
        for key in ("TC1", "TC2", "TNOM", "CJSW"):
            if key not in fields:
                raise LockError(f"{cards}: cmim_core gives no {key}")
            setattr(self, key.lower(), number(fields[key], f"{cards} cmim_core {key}"))
        if fields.get("CJ") != "cap_carea":
            raise LockError(f"{cards}: cmim_core CJ is not cap_carea")

    # w and l in um, capacitance in F
    def element(self, w, l, m=1, temp=T_NOMINAL):
        delta = temp - self.tnom
        core = self.carea * w * l + self.cjsw * 2.0 * (w + l)
        return m * core * (1 + self.tc1 * delta + self.tc2 * delta ** 2)
