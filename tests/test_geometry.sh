#!/usr/bin/env bash
# ----------------------------------------------------------------------
# test_geometry.sh  cases of the geometry check of groups and rings
# ----------------------------------------------------------------------

set -u
top=$(cd "$(dirname "$0")/.." && pwd)
cases=$top/tests/cases/geometry
work=$top/build/tests/geometry
python=${PYTHON_EXE:-python3}
built_gds=$top/build/gds
built_groups=$top/build/groups
rm -rf "$work"
mkdir -p "$work"
failures=0

# ---- drawn cases -----------------------------------------------------

rcfile=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
for script in resistors rings devices; do
    if ! (cd "$work" && magic -dnull -noconsole -rcfile "$rcfile" \
            "$cases/$script.tcl" < /dev/null > "$script.log" 2>&1) \
            || ! grep -q '^cases drawn$' "$work/$script.log"; then
        echo "FAIL geometry: $script.tcl did not draw every case"
        grep -E '^case |^Error' "$work/$script.log" | sed 's/^/    /'
        failures=$((failures + 1))
    fi
done
gds=$work/gds
groups=$work/groups

# expect NAME pass|fail TEXT ARGS...
# A pass must exit 0 with every line a PASS. A fail must exit non-zero
# with a FAIL line that holds TEXT, so that it fails for its own reason.
expect() {
    local name=$1 wanted=$2 text=$3 status
    shift 3
    "$python" "$top/geometry/check.py" "$@" > "$work/$name.out" 2>&1
    status=$?
    if [ "$wanted" = pass ]; then
        if [ $status -eq 0 ] && [ -s "$work/$name.out" ] && ! grep -qv '^PASS ' "$work/$name.out"; then
            echo "PASS geometry $name (the check passes)"
            return
        fi
    elif [ $status -ne 0 ] && grep '^FAIL ' "$work/$name.out" | grep -qF -- "$text"; then
        echo "PASS geometry $name (the check fails: $text)"
        return
    fi
    echo "FAIL geometry $name: wanted $wanted${text:+ ($text)}, the check exits $status"
    sed 's/^/    /' "$work/$name.out"
    failures=$((failures + 1))
}

# ---- built cells -----------------------------------------------------

cells=$(tclsh "$top/tcl/cells.tcl" grouped) || { echo "FAIL geometry: tcl/cells.tcl failed"; exit 1; }
for cell in $cells; do
    expect "built_$cell" pass "" "$built_gds/$cell.gds" "$built_groups/$cell.json"
done

# ---- resistor pairs --------------------------------------------------

expect res_moved_10       pass "" "$gds/geometry_res_moved_10.gds" "$groups/res_moved_10.json"
expect res_moved_15       fail "centroids lie 0.0075 um apart" \
    "$gds/geometry_res_moved_15.gds" "$groups/res_moved_15.json"
expect res_moved_b_15     fail "centroids lie 0.0075 um apart" \
    "$gds/geometry_res_moved_b_15.gds" "$groups/res_moved_b_15.json"
expect res_a_more         fail "member A has 3 units, described 2" \
    "$gds/geometry_res_a_more.gds" "$groups/res_a_more.json"
expect res_b_more         fail "member B has 3 units, described 2" \
    "$gds/geometry_res_b_more.gds" "$groups/res_b_more.json"
expect res_blocks         pass "" "$gds/geometry_res_blocks.gds" "$groups/res_blocks.json"
expect res_blocks_moved   fail "lies 0.9825 um from the group's, more than the pitch 0.9800 um" \
    "$gds/geometry_res_blocks_moved.gds" "$groups/res_blocks_moved.json"
expect res_blocks_moved_first fail "more than the pitch 0.9700 um" \
    "$gds/geometry_res_blocks_moved_first.gds" "$groups/res_blocks_moved_first.json"
expect res_bare           pass "" "$gds/respair_rhigh_200k_w1_n6_id_bare.gds" "$groups/res_bare.json"

# ---- guard rings -----------------------------------------------------

expect ring_limit         pass "" "$gds/guardring_ptap_2p495x2_w0p5_p0p5.gds" "$groups/ring_limit.json"
expect ring_short         fail "the Activ over the band has 0 holes, not one closed loop" \
    "$gds/geometry_ring_short.gds" "$groups/ring_short.json"
expect ring_one_gap       fail "a stretch of 1.000 um of the centre line holds no contact" \
    "$gds/geometry_ring_one_gap.gds" "$groups/ring_one_gap.json"
expect ring_side_gap      fail "a stretch of 1.000 um of the centre line holds no contact" \
    "$gds/geometry_ring_side_gap.gds" "$groups/ring_side_gap.json"
expect ring_corner_gap    fail "a stretch of 1.000 um of the centre line holds no contact" \
    "$gds/geometry_ring_corner_gap.gds" "$groups/ring_corner_gap.json"
expect ring_gap           fail "a stretch of 2.000 um of the centre line holds no contact" \
    "$gds/geometry_ring_gap.gds" "$groups/ring_gap.json"
expect ring_unlabelled    fail "no label VSS in the cell" \
    "$gds/geometry_ring_unlabelled.gds" "$groups/ring_unlabelled.json"
expect ring_good          pass "" "$gds/geometry_ring_good.gds" "$groups/ring_good.json"
expect ring_wrong_net     fail "no label GND in the cell" \
    "$gds/geometry_ring_good.gds" "$groups/ring_wrong_net.json"
expect ring_wrong_kind    fail "of the band lacks NWell" \
    "$gds/geometry_ring_good.gds" "$groups/ring_wrong_kind.json"

# ---- cap_cmim and sg13_lv_pmos groups --------------------------------

expect cap_pair           pass "" "$gds/geometry_cap_pair.gds" "$groups/cap_pair.json"
expect cap_pair_a1        fail "member A has 2 units, described 1" \
    "$gds/geometry_cap_pair.gds" "$groups/cap_pair_a1.json"
expect cap_pair_a3        fail "member A has 2 units, described 3" \
    "$gds/geometry_cap_pair.gds" "$groups/cap_pair_a3.json"
expect cap_stray          fail "1 cap_cmim unit outside every member and the dummies" \
    "$gds/geometry_cap_stray.gds" "$groups/cap_stray.json"
expect cap_wide_5         pass "" "$gds/geometry_cap_wide_5.gds" "$groups/cap_wide_5.json"
expect cap_wide_10        fail "with w 3.0100 l 3.0000 um" \
    "$gds/geometry_cap_wide_10.gds" "$groups/cap_wide_10.json"
expect cap_narrow_10      fail "with w 2.9900 l 3.0000 um" \
    "$gds/geometry_cap_narrow_10.gds" "$groups/cap_narrow_10.json"
expect cap_tall_10        fail "with w 3.0000 l 3.0100 um" \
    "$gds/geometry_cap_tall_10.gds" "$groups/cap_tall_10.json"
expect pmos_fingers       pass "" "$gds/geometry_pmos_fingers.gds" "$groups/pmos_fingers.json"
expect pmos_fingers_a1    fail "member A has 2 units, described 1" \
    "$gds/geometry_pmos_fingers.gds" "$groups/pmos_fingers_a1.json"
expect pmos_fingers_b3    fail "member B has 2 units, described 3" \
    "$gds/geometry_pmos_fingers.gds" "$groups/pmos_fingers_b3.json"

# ---- two groups of one device kind -----------------------------------

stage=ringstage_wn0p5_wp1_l0p13_wc0p15_lc2_f2_c2
expect ring_groups_one     fail "4 sg13_lv_nmos units outside every member" \
    "$built_gds/$stage.gds" "$cases/ring_groups_one.json"
expect ring_groups_overlap fail "is claimed by P and by group nmos_coupling" \
    "$built_gds/$stage.gds" "$cases/ring_groups_overlap.json"
expect ring_groups_twice   fail "two groups are named pmos" \
    "$built_gds/$stage.gds" "$cases/ring_groups_twice.json"
expect ring_groups_sizes   fail "4 units off the described w 0.15 l 0.13 um" \
    "$built_gds/$stage.gds" "$cases/ring_groups_sizes.json"

# ---- missing and damaged inputs --------------------------------------

ring=guardring_ptap_2x2_w0p5_p0p5
pair=respair_rppd_10k_w0p5_n4_cc
expect missing_gds        fail "no layout file" "$work/nothing/$ring.gds" "$built_groups/$ring.json"
expect garbage_gds        fail "is not readable GDS" "$cases/garbage.gds" "$built_groups/$ring.json"
expect missing_json       fail "no description file" "$built_gds/$ring.gds" "$work/nothing/$ring.json"
expect garbled_json       fail "is not readable JSON" "$built_gds/$ring.gds" "$cases/garbled.json"
expect no_rings           fail "description has no key rings" "$built_gds/$ring.gds" "$cases/no_rings.json"
expect no_pattern         fail "group 1 has no key pattern" "$built_gds/$pair.gds" "$cases/no_pattern.json"
expect old_schema         fail "group 1 has no key members" "$built_gds/$pair.gds" "$cases/old_schema.json"
expect unknown_device     fail "unknown device kind 'nokit_res'" "$built_gds/$pair.gds" "$cases/unknown_device.json"
expect wrong_cell         fail "has no cell guardring_ptap_3x3_w0p5_p0p5" "$built_gds/$ring.gds" "$cases/wrong_cell.json"
expect no_arguments       fail "usage"
expect odd_arguments      fail "usage" "$built_gds/$ring.gds"

[ "$failures" -eq 0 ] || exit 1
