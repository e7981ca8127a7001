#!/bin/sh
# ----------------------------------------------------------------------
# magic_cleanup.sh  runs magic_cleanup.tcl in Magic in a scratch folder
# ----------------------------------------------------------------------

here=$(cd "$(dirname "$0")" && pwd)
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
rcfile=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# ---- tools -------------------------------------------------------------

if ! command -v magic >/dev/null 2>&1; then
    echo "FAIL  magic is not on the PATH"
    exit 1
fi
if [ ! -f "$rcfile" ]; then
    echo "FAIL  no Magic startup file at $rcfile"
    exit 1
fi

# ---- run ---------------------------------------------------------------

root=$(mktemp -d "${TMPDIR:-/tmp}/lazuli_cleanup.XXXXXX") || exit 1
mkdir "$root/run"
results=$root/results.txt

(cd "$root/run" && \
    LAZULI_TEST_ROOT=$root LAZULI_TEST_RESULTS=$results \
    magic -dnull -noconsole -rcfile "$rcfile" "$here/magic_cleanup.tcl" \
    < /dev/null > "$root/magic.log" 2>&1)
status=$?

# ---- report ------------------------------------------------------------

# The summary is the last line that the script writes, so a results file
# without it means that Magic stopped early.
[ -f "$results" ] && cat "$results"
if ! grep -q '^[0-9]* cases:' "$results" 2>/dev/null; then
    echo "FAIL  Magic stopped before the last case (exit $status)"
    tail -n 15 "$root/magic.log"
    status=1
fi

if [ "$status" -ne 0 ]; then
    echo "magic_cleanup: failed, scratch files kept in $root"
    exit 1
fi
rm -rf "$root"
exit 0
