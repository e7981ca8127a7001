# ----------------------------------------------------------------------
# network.py  the PPF with its remedy as node matrices
# ----------------------------------------------------------------------

import math

import numpy

from kit import Cmim, LockError, Resistor
from netlist import flatten

SOURCES = ("P_SRC", "PB_SRC", "VMID")
RESISTORS = ("rsil", "rppd", "rhigh")


class Condition:
    def __init__(self, name, res, cap, temp):
        self.name, self.res, self.cap, self.temp = name, res, cap, float(temp)


# ---- elements -----------------------------------------------------------

# The filter as drawn: resistor pair from P to O1 and PB to O2, capacitor
# pair from PB to O1 and P to O2, and with the remedy a coupling pair from
# O1 and O2 to the comparator inputs C1 and C2, a shunt pair from C1 and
# C2 to ground, a bias pair from C1 and C2 to VMID, and the comparator's
# load on its inputs (C1 and C2, or O1 and O2 without the remedy).
def elements(library, cells, driver_ohms, load_farads, remedy):
    found = []
    found += flatten(library, cells["resistors"], ["P", "O1", "PB", "O2", "0"], "XR.")
    found += flatten(library, cells["capacitors"], ["O1", "PB", "O2", "P", "0"], "XC.")
    if remedy:
        found += flatten(library, cells["coupling"], ["O1", "C1", "O2", "C2", "0"], "XA.")
        found += flatten(library, cells["shunt"], ["C1", "0", "C2", "0", "0"], "XS.")
        found += flatten(library, cells["bias"], ["C1", "VMID", "C2", "VMID", "0"], "XB.")
    if load_farads > 0:
        inputs = ("C1", "C2") if remedy else ("O1", "O2")
        found += [("C", node, "0", load_farads) for node in inputs]
    if driver_ohms > 0:
        found += [("R", "P_SRC", "P", driver_ohms), ("R", "PB_SRC", "PB", driver_ohms)]
    else:
        alias = {"P": "P_SRC", "PB": "PB_SRC"}
        found = [(kind, *[alias.get(item, item) if isinstance(item, str) else item
                          for item in rest]) for kind, *rest in found]
    return found


# Resistors, capacitors and conductances of every element at one
# condition, as (kind, a, b, value) with kind R or C.
def evaluate(found, condition):
    resistors = {kind: Resistor(kind, condition.res)
                 for kind in {element[0] for element in found} & set(RESISTORS)}
    cmim = Cmim(condition.cap)
    values = []
    for element in found:
        kind = element[0]
        if kind in "RC":
            values.append(element)
        elif kind in RESISTORS:
            _, a, b, body, params = element
            ohms, end = resistors[kind].element(params["w"] * 1e6, params["l"] * 1e6,
                                     b=params.get("b", 0), m=params.get("m", 1),
                                     postsim=params.get("postsim", 0), temp=condition.temp)
            values.append(("R", a, b, ohms))
            if end > 0:
                values += [("C", a, body, end), ("C", b, body, end)]
        elif kind == "cmim":
            _, plus, minus, params = element
            values.append(("C", plus, minus,
                           cmim.element(params["w"] * 1e6, params["l"] * 1e6,
                                        m=params.get("m", 1), temp=condition.temp)))
        else:
            raise LockError(f"element kind {kind} is not known")
    return values


# DC resistance between two nodes over the resistors of the list.
def resistance(values, first, second):
    links = {}
    for kind, a, b, ohms in values:
        if kind == "R" and a != b:
            links.setdefault(a, []).append((b, ohms))
            links.setdefault(b, []).append((a, ohms))
    reached, queue = {first}, [first]
    while queue:
        for other, _ in links.get(queue.pop(), []):
            if other not in reached:
                reached.add(other)
                queue.append(other)
    if second not in reached:
        raise LockError(f"no resistive path joins {first} and {second}")
    nodes = sorted(reached - {second})
    index = {node: i for i, node in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)))
    for node in nodes:
        for other, ohms in links[node]:
            matrix[index[node], index[node]] += 1.0 / ohms
            if other in index:
                matrix[index[node], index[other]] -= 1.0 / ohms
    current = numpy.zeros(len(nodes))
    current[index[first]] = 1.0
    return float(numpy.linalg.solve(matrix, current)[index[first]])


# ---- matrices -----------------------------------------------------------

class Matrices:
    """Capacitance and conductance of the unknown nodes, with the nodes
    that hold no capacitance folded into the others."""

    def __init__(self, values):
        nodes = sorted({node for _, a, b, _ in values for node in (a, b)}
                       - set(SOURCES) - {"0"})
        index = {node: i for i, node in enumerate(nodes)}
        count, sources = len(nodes), len(SOURCES)
        cap = numpy.zeros((count, count + sources))
        conductance = numpy.zeros((count, count + sources))

        def column(node):
            if node in index:
                return index[node]
            if node in SOURCES:
                return count + SOURCES.index(node)
            return None

        def stamp(matrix, a, b, value):
            for x, y in ((a, b), (b, a)):
                if x in index:
                    matrix[index[x], index[x]] += value
                    if column(y) is not None:
                        matrix[index[x], column(y)] -= value

        for kind, a, b, value in values:
            if a == b:
                continue
            if kind == "C":
                stamp(cap, a, b, value)
            else:
                stamp(conductance, a, b, 1.0 / value)

        keep = [i for i in range(count) if cap[i, i] > 0]
        fold = [i for i in range(count) if cap[i, i] <= 0]
        self.nodes = [nodes[i] for i in keep]
        self.cap = cap[numpy.ix_(keep, keep)]
        self.cap_sources = cap[numpy.ix_(keep, range(count, count + sources))]
        g = conductance[:, :count]
        g_sources = conductance[:, count:]
        if fold:
            rr = g[numpy.ix_(fold, fold)]
            if numpy.linalg.matrix_rank(rr) < len(fold):
                raise LockError("a node without capacitance has no resistive path")
            cr = g[numpy.ix_(keep, fold)]
            reduced = g[numpy.ix_(keep, keep)] - cr @ numpy.linalg.solve(rr, g[numpy.ix_(fold, keep)])
            reduced_sources = g_sources[keep] - cr @ numpy.linalg.solve(rr, g_sources[fold])
        else:
            reduced, reduced_sources = g, g_sources
        self.conductance = (0.5 * (reduced + reduced.T), reduced_sources)

    def output(self, plus, minus):
        vector = numpy.zeros(len(self.nodes))
        for node, sign in ((plus, 1.0), (minus, -1.0)):
            if node not in self.nodes:
                raise LockError(f"the output node {node} holds no capacitance")
            vector[self.nodes.index(node)] = sign
        return vector

    # Transfer from the differential drive (P up, PB down by half each)
    # to the output, at one frequency.
    def transfer(self, output, frequency):
        g, g_sources = self.conductance
        omega = 2.0 * math.pi * frequency
        drive = numpy.array([0.5, -0.5, 0.0])
        rhs = -(g_sources + 1j * omega * self.cap_sources) @ drive
        return complex(output @ numpy.linalg.solve(g + 1j * omega * self.cap, rhs))
