#!/usr/bin/env bash
# ----------------------------------------------------------------------
# bare_lvs.sh  port match of cells that hold no device
# ----------------------------------------------------------------------
# usage: bare_lvs.sh RUN_FOLDER GDS SCHEMATIC [GDS SCHEMATIC ...]

set -u
if [ $# -lt 3 ] || [ $(( ($# - 1) % 2 )) -ne 0 ]; then
    echo "bare_lvs: FAIL usage: bare_lvs.sh RUN_FOLDER GDS SCHEMATIC ..." >&2
    exit 2
fi
command -v magic >/dev/null || { echo "bare_lvs: FAIL magic not found"; exit 1; }

here=$(cd "$(dirname "$0")" && pwd)
folder=$1
shift
pairs=()
for path in "$@"; do
    pairs+=("$(realpath -m "$path")")
done
mkdir -p "$folder"
cd "$folder" || exit 1

BARE_LVS="${pairs[*]}" magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
    "$here/bare_lvs.tcl" > magic.log 2>&1
status=$?
grep '^bare_lvs: ' magic.log
count=$(grep -c '^bare_lvs: \(PASS\|FAIL\)' magic.log)
if [ "$status" -ne 0 ] || [ "$count" -ne $(( $# / 2 )) ]; then
    [ "$status" -ne 0 ] || echo "bare_lvs: FAIL $count verdicts for $(( $# / 2 )) cells"
    exit 1
fi
exit 0
