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

check_symbols
check_symbols_bad

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
