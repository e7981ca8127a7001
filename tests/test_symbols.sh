#!/usr/bin/env bash
# ----------------------------------------------------------------------
# test_symbols.sh  xschem symbols against the cells of lib
# ----------------------------------------------------------------------

set -u

top=$(cd "$(dirname "$0")/.." && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
passed=0
failed=0

# ---- helpers ---------------------------------------------------------

pass() {
    echo "$1: pass"
    passed=$((passed + 1))
}

fail() {
    echo "$1: FAIL $2"
    failed=$((failed + 1))
}

# Without -r, xschem closes a redirected stdout and the log stays empty.
netlist() {
    local folder=$top/build/run/xschem_$1
    rm -rf "$folder"
    mkdir -p "$folder" "${HOME:-}/.xschem"
    (cd "$folder" && xschem -n -s -q -x -r \
        --rcfile "$top/xschem/xschemrc" --tcl 'set undo_type memory' \
        -o "$folder" -N "$1.spice" "$top/tests/cases/$1.sch" > xschem.log 2>&1)
}

# ---- every size of lib -----------------------------------------------

check_symbols() {
    local case=symbols
    local folder=$top/build/run/xschem_$case
    local deck=$folder/$case.spice
    local status differences

    netlist $case
    status=$?
    if [ $status -ne 0 ]; then
        fail $case "xschem exited with $status (see $folder/xschem.log)"
        return
    fi
    if [ ! -s "$deck" ]; then
        fail $case "xschem wrote no netlist"
        return
    fi
    if grep -Eiq 'error|warning|not found' "$folder/xschem.log" \
            || grep -Eq '^\?|IS MISSING' "$deck"; then
        fail $case "xschem reported errors (see $folder/xschem.log)"
        grep -Ei -A1 'error|warning|not found' "$folder/xschem.log"
        return
    fi

    differences=$(diff <(awk '/^X/ {print $NF}' "$deck" | sort) \
                       <(tclsh "$top/tcl/cells.tcl" | sort))
    if [ -n "$differences" ]; then
        fail $case "netlist cells differ from tcl/cells.tcl (< netlist, > lib):"
        echo "$differences"
        return
    fi
    # a mirror keeps the pins of its own devices, in port order
    local line expected
    while read -r line; do
        expected=$line
        if ! grep -qxF "$expected" "$deck"; then
            fail $case "no line '$expected' in the netlist: $(grep '^XM' "$deck")"
            return
        fi
    done <<'LINES'
XM1 D0_pair D1_pair G_pair VDD mirror_w1_l1_f4_r1x1_cc
XM2 D0_split D1_split D2_split G_split VDD mirror_w1_l0p5_f4_r1x2x2_id
XM3 D0_pump D1_pump D2_pump G_pump VDD mirror_w2_l4_f4_r1x1x1_cc
LINES
    pass $case
}

# ---- sizes that the generators refuse ---------------------------------

# Each failed name must show as xschem's ? mark with the generator's
# message, and no cell of either generator may reach the netlist.
check_symbols_bad() {
    local case=symbols_bad
    local folder=$top/build/run/xschem_$case
    local deck=$folder/$case.spice

    netlist $case
    if [ ! -s "$deck" ]; then
        fail $case "xschem wrote no netlist"
        return
    fi
    if grep -Eq 'respair_|cappair_' "$deck"; then
        fail $case "a cell name was netlisted for a refused size: $(grep -E 'respair_|cappair_' "$deck")"
        return
    fi
    if [ "$(grep -c '^?' "$deck")" -ne 2 ]; then
        fail $case "the netlist carries $(grep -c '^?' "$deck") ? marks for the two failed instances"
        return
    fi
    if ! grep -q 'respair: parameter nseg = 3 is odd' "$folder/xschem.log"; then
        fail $case "xschem did not report the nseg error"
        return
    fi
    if ! grep -q 'cappair: parameter c = 300.0 gives units of' "$folder/xschem.log"; then
        fail $case "xschem did not report the capacitance error"
        return
    fi
    pass $case
}

# ---- mirrors that cannot be netlisted -------------------------------

# A centroid 1:1 row of two-finger units and a wired spare pin must each
# show as a ? mark with the generator's message.
check_symbols_bad_mirror() {
    local case=symbols_bad_mirror
    local folder=$top/build/run/xschem_$case
    local deck=$folder/$case.spice
    local message

    netlist $case
    if [ ! -s "$deck" ]; then
        fail $case "xschem wrote no netlist"
        return
    fi
    if grep -q 'mirror_' "$deck"; then
        fail $case "a cell name was netlisted: $(grep 'mirror_' "$deck")"
        return
    fi
    if [ "$(grep -c '^?' "$deck")" -ne 2 ]; then
        fail $case "the netlist carries $(grep -c '^?' "$deck") ? marks, not 2"
        return
    fi
    for message in \
            "mirror: parameter ratio = '1 1' with fingers = 2 gives D0, D1 an odd count" \
            "mirror: pin D2 is wired to D2_wired, but ratio = '1 1' has only 2 devices"; do
        if ! grep -qF "$message" "$folder/xschem.log"; then
            fail $case "xschem did not report: $message"
            return
        fi
    done
    pass $case
}

check_symbols
check_symbols_bad
check_symbols_bad_mirror

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
