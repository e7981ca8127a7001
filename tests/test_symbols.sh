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
    # a mirror or preamp keeps the pins of its own ports, in port order
    local line expected
    while read -r line; do
        expected=$line
        if ! grep -qxF "$expected" "$deck"; then
            fail $case "no line '$expected' in the netlist: $(grep -E '^X[MP]' "$deck")"
            return
        fi
    done <<'LINES'
XM1 D0_pair D1_pair G_pair VDD mirror_w1_l1_f4_r1x1_cc
XM2 D0_split D1_split D2_split G_split VDD mirror_w1_l0p5_f4_r1x2x2_id
XM3 D0_pump D1_pump D2_pump G_pump VDD mirror_w2_l4_f4_r1x1x1_cc
XP1 INP_small INN_small OUTP_small OUTN_small VDD VSS preamp_wn1_wp2_l0p5_f2
XP2 INP_comp INN_comp OUTP_comp OUTN_comp EN_comp ENB_comp VDD VSS preamp_wn2_wp4_l10_f2_en
XP3 OUTP_latch OUTN_latch EN_latch ENB_latch VDD VSS preamp_wn1_wp2_l0p13_f2_en_latch
LINES
    pass $case
}

# ---- sizes that the generators refuse ---------------------------------

# check_refused CASE CELLS COUNT MESSAGE...
# Each failed instance must show as xschem's ? mark with its generator's
# message, and no cell name matching CELLS may reach the netlist.
check_refused() {
    local case=$1 cells=$2 count=$3
    local folder=$top/build/run/xschem_$case
    local deck=$folder/$case.spice
    local message
    shift 3

    netlist $case
    if [ ! -s "$deck" ]; then
        fail $case "xschem wrote no netlist"
        return
    fi
    if grep -Eq "$cells" "$deck"; then
        fail $case "a cell name was netlisted for a refused size: $(grep -E "$cells" "$deck")"
        return
    fi
    if [ "$(grep -c '^?' "$deck")" -ne "$count" ]; then
        fail $case "the netlist carries $(grep -c '^?' "$deck") ? marks, not $count"
        return
    fi
    for message in "$@"; do
        if ! grep -qF "$message" "$folder/xschem.log"; then
            fail $case "xschem did not report: $message"
            return
        fi
    done
    pass $case
}

check_symbols
check_refused symbols_bad 'respair_|cappair_' 2 \
    "respair: parameter nseg = 3 is odd" \
    "cappair: parameter c = 300.0 gives units of"

# A centroid 1:1 row of two-finger units and a wired spare pin.
check_refused symbols_bad_mirror 'mirror_' 2 \
    "mirror: parameter ratio = '1 1' with fingers = 2 gives D0, D1 an odd count" \
    "mirror: pin D2 is wired to D2_wired, but ratio = '1 1' has only 2 devices"

# Odd fingers, EN wired on a preamp without enable, INP wired on a latch.
check_refused symbols_bad_preamp 'preamp_' 3 \
    "preamp: parameter fingers = 3 is odd" \
    "preamp: pin EN is wired to EN_wired, but a preamp with enable = 0 and cross = 0 has no port EN" \
    "preamp: pin INP is wired to INP_latch, but a preamp with enable = 1 and cross = 1 has no port INP"

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
