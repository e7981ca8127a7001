#!/usr/bin/env bash
# ----------------------------------------------------------------------
# respair_signoff.sh  resistance and ratio rows of resistor pairs
# ----------------------------------------------------------------------
# Builds the sizes that a sizes.tcl prints in build/study/NAME, a copy of
# the project whose lib/ holds only them, runs the geometry check on them
# and judges each with the resistance row (1 %, tt) and the
# systematic-ratio row (0.02 %, the three CI corners) of
# signoff/primitives.toml, on extracted netlists. The configuration and
# the deck are written here from the table of sizes.tcl.
# Usage: study/respair_signoff.sh NAME [JOBS]   (sizes from study/NAME/sizes.tcl)

set -euo pipefail
top=$(cd "$(dirname "$0")/.." && pwd)
name=${1:?usage: respair_signoff.sh NAME [JOBS]}
jobs=${2:-4}
sizes=$top/study/$name/sizes.tcl
[ -f "$sizes" ] || { echo "respair_signoff.sh: no $sizes"; exit 1; }
work=$top/build/study/$name
rm -rf "$work"
mkdir -p "$work/lib" "$work/signoff"
cp -r "$top/tcl" "$top/Makefile" "$top/geometry" "$work/"
cp "$top/signoff/primitives.limits.toml" "$work/signoff/"

tclsh "$sizes" > "$work/sizes.txt"
sed -n '/^# table$/q;p' "$work/sizes.txt" > "$work/lib/respair.tcl"
sed -n '/^# table$/,$p' "$work/sizes.txt" | tail -n +2 > "$work/table.txt"
[ -s "$work/table.txt" ] || { echo "respair_signoff.sh: $sizes gave no table"; exit 1; }

cd "$work"
{
    echo "# written by study/respair_signoff.sh $name"
    echo 'include = "signoff/primitives.limits.toml"'
    echo '[library]'
    echo "cells = [$(awk '{printf "%s\"%s\"", (NR > 1 ? ", " : ""), $2}' table.txt)]"
    echo 'layout    = "build/gds/{cell}.gds"'
    echo 'schematic = "build/spice/{cell}.spice"'
    awk '{printf "[[cell]]\nname = \"%s\"\nparasitics = \"rc\"\n", $2}' table.txt
    printf '[[bench]]\nname = "pairs"\ndeck = "pairs.sp"\n'
    awk '{printf "[[spec]]\nname = \"%s_resistance\"\nfigure = \"pairs.err_%s_pct\"\nmin = -1.0\nmax = 1.0\nunit = \"%%\"\ncorners = [\"tt\"]\nreason = \"as in signoff/primitives.toml\"\nabout = \"%s\"\n", $1, $1, $2}' table.txt
    awk '{printf "[[spec]]\nname = \"%s_ratio\"\nfigure = \"pairs.ratio_%s_pct\"\nmin = -0.02\nmax = 0.02\nunit = \"%%\"\ncorners = [\"tt\", \"ss_hot\", \"ff_cold\"]\nreason = \"as in signoff/primitives.toml\"\nabout = \"%s\"\n", $1, $1, $2}' table.txt
} > signoff/$name.toml
{
    echo "* resistor pairs of study/$name (respair_signoff.sh)"
    awk '{printf "X%s a%s 0 b%s 0 0 %s\nVA%s a%s 0 {vdd}\nVB%s b%s 0 {vdd}\n", $1, $1, $1, $2, $1, $1, $1, $1}' table.txt
    echo '.control'
    echo 'op'
    awk '{t = $1
          printf "let ra_%s = -v(a%s)/i(va%s)\nlet rb_%s = -v(b%s)/i(vb%s)\n", t, t, t, t, t, t
          printf "let err_%s = (ra_%s/%s - 1)*100\nlet ratio_%s = (ra_%s/rb_%s - 1)*100\n", t, t, $3, t, t, t
          printf "echo \"ra_%s_ohm = $&ra_%s\"\necho \"err_%s_pct = $&err_%s\"\necho \"ratio_%s_pct = $&ratio_%s\"\n", t, t, t, t, t, t}' table.txt
    echo '.endc'
    echo '.end'
} > pairs.sp

make -j"$jobs" layouts > make.log 2>&1 || { tail -5 make.log; exit 1; }
"${PYTHON_EXE:-python3}" geometry/check.py \
    $(awk '{printf "build/gds/%s.gds build/groups/%s.json ", $2, $2}' table.txt) | tee geometry.log
signoff run signoff/$name.toml --only drc,lvs,pex,spec | tee signoff.log
