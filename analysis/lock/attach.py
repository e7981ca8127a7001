# ----------------------------------------------------------------------
# attach.py  the extracted PPF pair with its body coupling on the heads
# ----------------------------------------------------------------------

import re

from kit import LockError

import coupling  # noqa: E402  (study/resistor, put on the path by kit)


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def is_sub(node):
    return node == "SUB" or node.startswith("SUB__")


# The segments of one resistor in chain order from its first port, as
# (column, end of the column that faces the first port), from the
# generator's column ends.
def schematic_chain(ends, first, last, count):
    columns = {frozenset((bottom, top)): (index, bottom) for index, bottom, top in ends}
    chain, here = [], first
    used = set()
    for _ in range(count):
        found = [(key, value) for key, value in columns.items() if here in key and key not in used]
        if len(found) != 1:
            raise LockError(f"the generator's columns do not continue the chain at {here}")
        key, (index, bottom) = found[0]
        used.add(key)
        chain.append((index, "bottom" if bottom == here else "top"))
        (here,) = key - {here}
    if here != last:
        raise LockError(f"the generator's chain from {first} ends at {here}, not {last}")
    return chain


# Instances of the extracted pair in chain order from the first port,
# each as (terminal facing the first port, the other terminal).
def extracted_chain(instances, nets, first, last, count, path):
    start, stop = nets.find(first), nets.find(last)
    chain, here = [], start
    left = [entry for entry in instances if not (is_sub(entry[0]) and is_sub(entry[1]))]
    for _ in range(count):
        found = [entry for entry in left if here in (nets.find(entry[0]), nets.find(entry[1]))]
        if len(found) != 1:
            raise LockError(f"{path}: {len(found)} segments continue the chain from {first} "
                            f"after {len(chain)}")
        entry = found[0]
        left.remove(entry)
        near, far = (entry[0], entry[1]) if nets.find(entry[0]) == here else (entry[1], entry[0])
        chain.append((near, far))
        here = nets.find(far)
    if here != stop:
        raise LockError(f"{path}: the chain from {first} does not end at {last}")
    return chain, left


def attach(path, cell, ends, columns):
    body, floating, capacitors = coupling.parse_extracted(path, cell)
    order, _ = coupling.body_order(floating, capacitors, len(columns), path)
    nets = Nets()
    instances, kept = [], []
    for line in body.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("Rfloat"):
            continue
        if words[0].startswith("R") and len(words) == 4:
            nets.join(words[1], words[2])
        if words[0].startswith("X"):
            if len(words) < 5 or words[4] not in ("rsil", "rppd", "rhigh"):
                raise LockError(f"{path}: '{line}' is not a resistor segment")
            instances.append((words[1], words[2]))
        if not words[0].startswith("C"):
            kept.append(line)
    nseg = columns.count("A")
    if columns.count("B") != nseg:
        raise LockError(f"{path}: the columns hold {nseg} A and {columns.count('B')} B")

    # heads of every column, bottom and top, as extracted nodes
    heads = {}
    for which in ("A", "B"):
        schematic = schematic_chain(ends, f"{which}1", f"{which}2", nseg)
        extracted, _ = extracted_chain(instances, nets, f"{which}1", f"{which}2", nseg, path)
        for (index, facing), (near, far) in zip(schematic, extracted):
            heads[index] = (near, far) if facing == "bottom" else (far, near)
    for index, letter in enumerate(columns):
        if letter == "D":
            heads[index] = ("SUB", "SUB")
    if len(heads) != len(columns):
        raise LockError(f"{path}: {len(columns) - len(heads)} columns have no segment")

    column_of = {node: index for index, node in enumerate(order)}
    lines, count = [], 0
    for a, b, value in capacitors:
        if a not in floating and b not in floating:
            lines.append(f"Cw{len(lines)} {a} {b} {value:.6e}")
            continue
        if a not in floating:
            a, b = b, a
        if b not in floating and is_sub(b):
            continue
        for end in (0, 1):
            other = heads[column_of[b]][end] if b in floating else b
            if other == heads[column_of[a]][end]:
                continue
            count += 1
            lines.append(f"Cbody{count} {heads[column_of[a]][end]} {other} {value / 2.0:.6e}")
    text = "\n".join(kept)
    return re.sub(r"^\.ends\b", "\n".join(lines) + "\n.ends", text, count=1, flags=re.M) + "\n"
