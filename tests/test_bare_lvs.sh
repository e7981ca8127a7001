#!/usr/bin/env bash
# ----------------------------------------------------------------------
# test_bare_lvs.sh  cases of the port match of device-less cells
# ----------------------------------------------------------------------

set -u
top=$(cd "$(dirname "$0")/.." && pwd)
cases=$top/tests/cases/bare_lvs
work=$top/build/tests/bare_lvs
check=$top/checks/bare_lvs.sh
ring=guardring_ptap_2x2_w0p5_p0p5
pair=respair_rppd_10k_w0p5_n4_cc
rm -rf "$work"
mkdir -p "$work/unlabelled"
failures=0

label=bare_lvs
. "$top/tests/expect.sh"

# case NAME pass|fail TEXT GDS SCHEMATIC ...
case_of() {
    local name=$1 wanted=$2 text=$3
    shift 3
    expect "$name" "$wanted" "$text" "$check" "$work/$name" "$@"
}

# ring drawn without its label
(cd "$work/unlabelled" && magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
    "$cases/ring_unlabelled.tcl" > magic.log 2>&1)
[ -f "$work/unlabelled/gds/$ring.gds" ] || { echo "FAIL bare_lvs: the unlabelled ring was not drawn"; exit 1; }

case_of good          pass "ports VSS match, no device in either" \
    "$top/build/gds/$ring.gds" "$top/build/spice/$ring.spice"
case_of wrong_port    fail "has ports VSS, the schematic GND" \
    "$top/build/gds/$ring.gds" "$cases/wrong_port.spice"
case_of extra_port    fail "has ports VSS, the schematic VSS VDD" \
    "$top/build/gds/$ring.gds" "$cases/extra_port.spice"
case_of garbled       fail "holds no .subckt $ring" \
    "$top/build/gds/$ring.gds" "$cases/garbled.spice"
case_of with_device   fail "holds 1 devices, so it is no bare cell" \
    "$top/build/gds/$ring.gds" "$cases/with_device.spice"
case_of missing_gds   fail "cannot read $work/nothing/$ring.gds" \
    "$work/nothing/$ring.gds" "$top/build/spice/$ring.spice"
case_of missing_spice fail "cannot read $work/nothing.spice" \
    "$top/build/gds/$ring.gds" "$work/nothing.spice"
case_of device_cell   fail "holds 10 devices, so it is no bare cell" \
    "$top/build/gds/$pair.gds" "$top/build/spice/$pair.spice"
case_of unlabelled    fail "$ring.extracted.spice holds no .subckt $ring" \
    "$work/unlabelled/gds/$ring.gds" "$top/build/spice/$ring.spice"
case_of no_pairs      fail "usage: bare_lvs.sh RUN_FOLDER GDS SCHEMATIC"

[ "$failures" -eq 0 ] || exit 1
