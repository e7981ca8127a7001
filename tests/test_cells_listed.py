#!/usr/bin/env python3
# ----------------------------------------------------------------------
# test_cells_listed.py  every built cell is in the sign-off configuration
# ----------------------------------------------------------------------

import subprocess
import sys
import tomllib
from pathlib import Path

TOP = Path(__file__).resolve().parent.parent


def listed(path):
    with open(path, "rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise ValueError(f"{path}: library.cells is not a list of names")
    return cells


def built():
    result = subprocess.run(["tclsh", str(TOP / "tcl/cells.tcl")], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.split():
        raise ValueError(f"tcl/cells.tcl failed: {result.stderr.strip()}")
    return result.stdout.split()


def main(config):
    try:
        signed, drawn = listed(config), built()
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"FAIL cells listed: {error}")
        return 1
    unlisted = sorted(set(drawn) - set(signed))
    undrawn = sorted(set(signed) - set(drawn))
    twice = sorted({cell for cell in signed if signed.count(cell) > 1})
    if unlisted or undrawn or twice:
        print(f"FAIL cells listed: not in {config}: {unlisted}; not drawn: {undrawn}; listed twice: {twice}")
        return 1
    print(f"PASS cells listed: the {len(drawn)} cells of lib/ are the cells of {config}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else str(TOP / "signoff/primitives.toml")))
