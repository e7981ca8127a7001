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
    # a mirror or preamp keeps the pins of its own ports, and a ring stage
    # all seven, in port order
    local line expected
    while read -r line; do
        expected=$line
        if ! grep -qxF "$expected" "$deck"; then
            fail $case "no line '$expected' in the netlist: $(grep -E '^X(M|S|P)' "$deck")"
            return
        fi
    done <<'LINES'
XM1 D0_pair D1_pair G_pair VDD mirror_w1_l1_f4_r1x1_cc
XM2 D0_split D1_split D2_split G_split VDD mirror_w1_l0p5_f4_r1x2x2_id
XM3 D0_pump D1_pump D2_pump G_pump VDD mirror_w2_l4_f4_r1x1x1_cc
XM4 D0_bare D1_bare G_bare VDD mirror_w0p5_l0p5_f4_r1x2_cc_bare
XU1 A_inv1 Y_inv1 VDD VSS gate_inv_x1
XU2 A_inv4 Y_inv4 VDD VSS gate_inv_x4
XU3 A_nand2 B_nand2 Y_nand2 VDD VSS gate_nand2_x1
XU4 A_nor2 B_nor2 Y_nor2 VDD VSS gate_nor2_x1
XU5 A_tg B_tg C_tg CB_tg VDD VSS gate_tg_x1
XU6 D_dff CK_dff R_dff Q_dff QN_dff VDD VSS gate_dff_x1
XS1 INP_stage INN_stage OUTP_stage OUTN_stage VS_stage VDD VSS ringstage_wn0p15_wp0p3_l0p5_wc0p15_lc2_f2_c2
XS2 INP_medium INN_medium OUTP_medium OUTN_medium VS_medium VDD VSS ringstage_wn0p3_wp0p6_l0p3_wc0p15_lc3_f2_c2
XS3 INP_cco INN_cco OUTP_cco OUTN_cco VS_cco VDD VSS ringstage_wn0p5_wp1_l0p13_wc0p15_lc2_f2_c2
XP1 INP_small INN_small OUTP_small OUTN_small VDD VSS preamp_wn1_wp2_l0p5_f2
XP2 INP_comp INN_comp OUTP_comp OUTN_comp EN_comp ENB_comp VDD VSS preamp_wn2_wp4_l10_f2_en
XP3 OUTP_latch OUTN_latch EN_latch ENB_latch VDD VSS preamp_wn1_wp2_l0p13_f2_en_latch
LINES
    pass $case
}

# ---- gate symbols against the generator's ports ----------------------

# @pinlist follows the order of the pin boxes in the file, so each gate
# symbol must list its pins in the subcircuit's port order.
check_gate_pins() {
    local kind symbol pins ports
    for kind in inv nand2 nor2 tg dff; do
        symbol=$top/xschem/lazuli/gate_$kind.sym
        if [ ! -f "$symbol" ]; then
            fail gate_pins_$kind "no symbol $symbol"
            continue
        fi
        if ! grep -qF "[list kind $kind drive @drive ]" "$symbol"; then
            fail gate_pins_$kind "the format does not fix kind $kind"
            continue
        fi
        pins=$(sed -n 's/^B 5 .*{name=\([A-Z]*\) .*/\1/p' "$symbol" | tr '\n' ' ')
        ports=$(echo "lappend auto_path {$top/tcl}; package require lazuli;
            puts [lazuli::gate::ports [lazuli::gate::check {kind $kind}]]" | tclsh)
        if [ -z "$ports" ] || [ "${pins% }" != "$ports" ]; then
            fail gate_pins_$kind "symbol pins '${pins% }', subcircuit ports '$ports'"
            continue
        fi
        pass gate_pins_$kind
    done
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
check_gate_pins
check_refused symbols_bad 'respair_|cappair_' 2 \
    "respair: parameter nseg = 3 is odd" \
    "cappair: parameter c = 300.0 gives units of"

# A centroid 1:1 row of two-finger units and a wired spare pin.
check_refused symbols_bad_mirror 'mirror_' 2 \
    "mirror: parameter ratio = '1 1' with fingers = 2 gives D0, D1 an odd count" \
    "mirror: pin D2 is wired to D2_wired, but ratio = '1 1' has only 2 devices"

# A drive just past each bound and a garbled one.
check_refused symbols_bad_gate 'gate_' 3 \
    "gate: parameter drive = 9 is above its maximum 8" \
    "gate: parameter drive = 0 is below its minimum 1" \
    "gate: parameter drive = 'x2' is not an integer"
# An odd coupling count and a channel below the kit's least length.
check_refused symbols_bad_ringstage 'ringstage_' 2 \
    "ringstage: parameter coupling = 3 is odd" \
    "ringstage: parameter l = 0.12 is below its minimum 0.13"
# Odd fingers, EN wired on a preamp without enable, INP wired on a latch.
check_refused symbols_bad_preamp 'preamp_' 3 \
    "preamp: parameter fingers = 3 is odd" \
    "preamp: pin EN is wired to EN_wired, but a preamp with enable = 0 and cross = 0 has no port EN" \
    "preamp: pin INP is wired to INP_latch, but a preamp with enable = 1 and cross = 1 has no port INP"

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
