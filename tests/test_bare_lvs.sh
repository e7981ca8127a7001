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

# expect NAME pass|fail ARGS...
expect() {
    local name=$1 wanted=$2
    shift 2
    if "$check" "$work/$name" "$@" > "$work/$name.out" 2>&1; then got=pass; else got=fail; fi
    if [ "$got" = "$wanted" ]; then
        echo "PASS bare_lvs $name (the check says $got)"
    else
        echo "FAIL bare_lvs $name: the check says $got, wanted $wanted"
        sed 's/^/    /' "$work/$name.out"
        failures=$((failures + 1))
    fi
}

# ring drawn without its label
(cd "$work/unlabelled" && magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
    "$cases/ring_unlabelled.tcl" > magic.log 2>&1)
[ -f "$work/unlabelled/gds/$ring.gds" ] || { echo "FAIL bare_lvs: the unlabelled ring was not drawn"; exit 1; }

expect good         pass "$top/build/gds/$ring.gds" "$top/build/spice/$ring.spice"
expect wrong_port   fail "$top/build/gds/$ring.gds" "$cases/wrong_port.spice"
expect extra_port   fail "$top/build/gds/$ring.gds" "$cases/extra_port.spice"
expect garbled      fail "$top/build/gds/$ring.gds" "$cases/garbled.spice"
expect with_device  fail "$top/build/gds/$ring.gds" "$cases/with_device.spice"
expect missing_gds  fail "$work/nothing/$ring.gds" "$top/build/spice/$ring.spice"
expect missing_spice fail "$top/build/gds/$ring.gds" "$work/nothing.spice"
expect device_cell  fail "$top/build/gds/$pair.gds" "$top/build/spice/$pair.spice"
expect unlabelled   fail "$work/unlabelled/gds/$ring.gds" "$top/build/spice/$ring.spice"
expect no_pairs     fail

[ "$failures" -eq 0 ] || exit 1
