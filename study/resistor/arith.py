# ----------------------------------------------------------------------
# arith.py  fits, trim residuals and picks of the resistor study
# ----------------------------------------------------------------------

import math
import re

T_REFERENCE = 27.0


class StudyError(Exception):
    pass


# ---- reading ngspice output -------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise StudyError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise StudyError(f"{where}: '{text}' is not finite")
    return value


# Columns of one ngspice `print` table, by vector name, of exactly `count`
# rows numbered from 0.
def printed_table(path, names, count):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise StudyError(f"{path}: cannot be read ({error.strerror})") from None
    header = None
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] == "Index" and words[-len(names):] == list(names):
            header = index
            break
    if header is None:
        raise StudyError(f"{path}: no table of {' '.join(names)}")
    width = len(lines[header].split()) - 1
    rows = []
    for number_line, line in enumerate(lines[header + 1:], header + 2):
        words = line.split()
        if not words or set(line.strip()) == {"-"}:
            if rows:
                break
            continue
        if not re.fullmatch(r"\d+", words[0]):
            break
        if int(words[0]) != len(rows) or len(words) != width + 1:
            raise StudyError(f"{path} line {number_line}: '{line.strip()}' breaks the table")
        rows.append([number(word, f"{path} line {number_line}") for word in words[1:]])
    if len(rows) != count:
        raise StudyError(f"{path}: the table of {' '.join(names)} holds {len(rows)} rows, "
                         f"{count} expected")
    return [[row[width - len(names) + k] for row in rows] for k in range(len(names))]


# A parameter of a model card of the kit's resistor library.
def model_card_value(path, model, key):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError:
        raise StudyError(f"{path}: cannot be read") from None
    match = re.search(rf"^\.model\s+{model}\s+r3_cmc\s*\n((?:\+.*\n)+)", text, re.M)
    if not match:
        raise StudyError(f"{path}: no model {model}")
    value = re.search(rf"^\+\s*{key}\s*=\s*(\S+)", match.group(1), re.M)
    if not value:
        raise StudyError(f"{path}: model {model} gives no {key}")
    return number(value.group(1), f"{path} {model} {key}")


# ---- least squares ------------------------------------------------------

def solve(matrix, vector):
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise StudyError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                for k in range(column, size + 1):
                    rows[row][k] -= factor * rows[column][k]
    return [rows[i][size] / rows[i][i] for i in range(size)]


# Coefficients c0, c1, c2 of c0 + c1 u + c2 u^2, u = x - centre.
def quadratic(xs, ys, centre):
    if len(xs) != len(ys):
        raise StudyError("a fit was given unequal columns")
    if len(xs) < 3:
        raise StudyError(f"a quadratic fit needs three points, {len(xs)} given")
    powers = [[(x - centre) ** k for k in range(3)] for x in xs]
    normal = [[sum(p[i] * p[j] for p in powers) for j in range(3)] for i in range(3)]
    right = [sum(p[i] * y for p, y in zip(powers, ys)) for i in range(3)]
    return solve(normal, right)


# R(T) = R0 (1 + TC1 (T - 27) + TC2 (T - 27)^2)
def temperature_coefficients(temps, ohms):
    c0, c1, c2 = quadratic(temps, ohms, T_REFERENCE)
    return c0, c1 / c0, c2 / c0


# R(V) = R0 (1 + VC1 V + VC2 V^2) from the chord resistance V/I; the
# point at 0 V carries no chord and is left out.
def voltage_coefficients(volts, ohms):
    points = [(v, r) for v, r in zip(volts, ohms) if v != 0.0]
    if len(points) < 3:
        raise StudyError(f"a voltage fit needs three points off 0 V, {len(points)} given")
    c0, c1, c2 = quadratic([v for v, _ in points], [r for _, r in points], 0.0)
    return c0, c1 / c0, c2 / c0


# ---- two-point trim -----------------------------------------------------

# Error (reading minus truth, degC) at each point of a sweep after a
# straight line through the first and the last point maps the reading
# back to temperature.
def trim_errors(temps, reading):
    if len(temps) != len(reading):
        raise StudyError("a trim was given unequal columns")
    if len(temps) < 3:
        raise StudyError(f"a trim needs a point between its two, {len(temps)} given")
    t1, t2 = temps[0], temps[-1]
    y1, y2 = reading[0], reading[-1]
    if y1 == y2:
        raise StudyError("the reading is equal at both trim points")
    return [t1 + (y - y1) * (t2 - t1) / (y2 - y1) - t for t, y in zip(temps, reading)]


# Largest error by magnitude, with its temperature.
def trim_residual(temps, reading):
    errors = trim_errors(temps, reading)
    index = max(range(len(errors)), key=lambda i: abs(errors[i]))
    return errors[index], temps[index]


def period_residual(temps, ohms):
    return trim_residual(temps, ohms)


def frequency_residual(temps, ohms):
    if any(r <= 0.0 for r in ohms):
        raise StudyError("a resistance is not positive")
    return trim_residual(temps, [1.0 / r for r in ohms])


# ---- mismatch -----------------------------------------------------------

# Sample sigma (n - 1) of the ratio error RA/RB - 1, in percent.
def ratio_sigma_pct(pairs):
    if len(pairs) < 2:
        raise StudyError(f"a sigma needs two samples, {len(pairs)} given")
    errors = []
    for ra, rb in pairs:
        if ra <= 0.0 or rb <= 0.0:
            raise StudyError("a sample resistance is not positive")
        errors.append((ra / rb - 1.0) * 100.0)
    mean = sum(errors) / len(errors)
    return math.sqrt(sum((e - mean) ** 2 for e in errors) / (len(errors) - 1))


# ---- checks -------------------------------------------------------------

TC1_BOUND = 0.02
AREA_BOUND_UM2 = 0.05


def check_tc1(tc1, card):
    if card == 0.0 or abs(tc1 / card - 1.0) > TC1_BOUND:
        raise StudyError(f"the fitted TC1 is {tc1 * 1e6:.1f} ppm/K, more than "
                         f"{TC1_BOUND * 100:g} % from the model card's {card * 1e6:.1f} ppm/K")


def check_outline(cell, drawn, signed):
    if abs(drawn - signed) > AREA_BOUND_UM2:
        raise StudyError(f"the outline arithmetic gives {drawn:.3f} um2 for {cell}, "
                         f"the sign-off run {signed:.3f} um2")


# Two figures of one quantity from different runs, within a factor.
def check_agreement(what, figure, other, factor):
    if figure <= 0.0 or other <= 0.0 or max(figure / other, other / figure) > factor:
        raise StudyError(f"the {what} is {figure:.6g} here and {other:.6g} in the other run, "
                         f"more than a factor {factor:g} apart")


# Two signed figures of one quantity, of one sign and within a share of
# the second.
def check_close(what, figure, other, share):
    if figure * other <= 0.0 or abs(figure - other) > share * abs(other):
        raise StudyError(f"the {what} is {figure:.6g} from the fit and {other:.6g} simulated, "
                         f"more than {share * 100:g} % apart")


# ---- picks --------------------------------------------------------------

# Corner whose figure is largest in magnitude.
def worst(figures):
    if not figures:
        raise StudyError("no figure to pick a worst from")
    return max(figures, key=lambda name: abs(figures[name]))


# The kept type stays unless another is better on the residual (smaller
# in magnitude) at equal or smaller area; of several, the one with the
# smallest residual wins. Returns the choice and the types that beat the
# kept one on residual alone.
def choose(kept, residual, area):
    if kept not in residual or kept not in area:
        raise StudyError(f"the kept type {kept} has no figures")
    if set(residual) != set(area):
        raise StudyError("the residual and area tables name different types")
    better = [name for name in residual if abs(residual[name]) < abs(residual[kept])]
    eligible = [name for name in better if area[name] <= area[kept]]
    if not eligible:
        return kept, better
    return min(eligible, key=lambda name: abs(residual[name])), better
