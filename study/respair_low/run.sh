#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run.sh  resistance and ratio rows of resistor pairs near the smallest
#         resistance that respair accepts
# ----------------------------------------------------------------------
# Builds the sizes of sizes.tcl in build/study/respair_low, a copy of the
# project whose lib/ holds only them, and judges each with the resistance
# row (1 %, tt) and the systematic-ratio row (0.02 %, the three CI
# corners) of signoff/primitives.toml, on extracted netlists. The
# configuration and the deck are written here from the table of
# sizes.tcl. Not run in CI: about 2 CPU minutes on this machine.
# Usage: study/respair_low/run.sh [JOBS]

set -euo pipefail
top=$(cd "$(dirname "$0")/../.." && pwd)
jobs=${1:-4}
work=$top/build/study/respair_low
rm -rf "$work"
mkdir -p "$work/lib" "$work/signoff"
cp -r "$top/tcl" "$top/Makefile" "$work/"
cp "$top/signoff/primitives.limits.toml" "$work/signoff/"

tclsh "$top/study/respair_low/sizes.tcl" > "$work/sizes.txt"
sed -n '/^# table$/q;p' "$work/sizes.txt" > "$work/lib/respair.tcl"
sed -n '/^# table$/,$p' "$work/sizes.txt" | tail -n +2 > "$work/table.txt"
[ -s "$work/table.txt" ] || { echo "run.sh: sizes.tcl gave no table"; exit 1; }

cd "$work"
{
    echo '# written by study/respair_low/run.sh'
    echo 'include = "signoff/primitives.limits.toml"'
    echo '[library]'
    echo "cells = [$(awk '{printf "%s\"%s\"", (NR > 1 ? ", " : ""), $2}' table.txt)]"
    echo 'layout    = "build/gds/{cell}.gds"'
    echo 'schematic = "build/spice/{cell}.spice"'
    awk '{printf "[[cell]]\nname = \"%s\"\nparasitics = \"rc\"\n", $2}' table.txt
    printf '[[bench]]\nname = "low"\ndeck = "low.sp"\n'
    awk '{printf "[[spec]]\nname = \"%s_resistance\"\nfigure = \"low.err_%s_pct\"\nmin = -1.0\nmax = 1.0\nunit = \"%%\"\ncorners = [\"tt\"]\nreason = \"as in signoff/primitives.toml\"\nabout = \"%s\"\n", $1, $1, $2}' table.txt
    awk '{printf "[[spec]]\nname = \"%s_ratio\"\nfigure = \"low.ratio_%s_pct\"\nmin = -0.02\nmax = 0.02\nunit = \"%%\"\ncorners = [\"tt\", \"ss_hot\", \"ff_cold\"]\nreason = \"as in signoff/primitives.toml\"\nabout = \"%s\"\n", $1, $1, $2}' table.txt
} > signoff/respair_low.toml
{
    echo '* resistor pairs near the smallest accepted resistance (run.sh)'
    awk '{printf "X%s a%s 0 b%s 0 0 %s\nVA%s a%s 0 {vdd}\nVB%s b%s 0 {vdd}\n", $1, $1, $1, $2, $1, $1, $1, $1}' table.txt
    echo '.control'
    echo 'op'
    awk '{t = $1
          printf "let ra_%s = -v(a%s)/i(va%s)\nlet rb_%s = -v(b%s)/i(vb%s)\n", t, t, t, t, t, t
          printf "let err_%s = (ra_%s/%s - 1)*100\nlet ratio_%s = (ra_%s/rb_%s - 1)*100\n", t, t, $3, t, t, t
          printf "echo \"ra_%s_ohm = $&ra_%s\"\necho \"err_%s_pct = $&err_%s\"\necho \"ratio_%s_pct = $&ratio_%s\"\n", t, t, t, t, t, t}' table.txt
    echo '.endc'
    echo '.end'
} > low.sp

make -j"$jobs" layouts > make.log 2>&1 || { tail -5 make.log; exit 1; }
signoff run signoff/respair_low.toml --only drc,lvs,pex,spec | tee signoff.log
