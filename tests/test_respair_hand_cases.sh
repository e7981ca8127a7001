#!/usr/bin/env bash
# ----------------------------------------------------------------------
# test_respair_hand_cases.sh  cases of the resistor hand calculation
# ----------------------------------------------------------------------
# Judges the pair near 1 kOhm with logs made from its hand figure, and
# with the views and logs of tests/cases/respair_hand. Needs the view that
# make writes in build/spice.

set -u
top=$(cd "$(dirname "$0")/.." && pwd)
check=$top/tests/test_respair_hand.py
cases=$top/tests/cases/respair_hand
work=$top/build/tests/respair_hand
rm -rf "$work"
mkdir -p "$work"
failures=0

read -r hand straps < <(python3 "$check" --tag rsil_1k0 --hand) \
    && [ -n "${straps:-}" ] || { echo "FAIL respair hand cases: no hand figure"; exit 1; }

label="respair hand"
. "$top/tests/expect.sh"

# a log that reports the hand figure times a factor, less some ohms
log() {
    python3 -c "print(f'ra_rsil_1k0_ohm = {($hand - ${3:-0}) * $2:.6f}')" > "$work/$1.log"
    echo "$work/$1.log"
}
judge() { python3 "$check" --tag rsil_1k0 "$@"; }

expect inside_high   pass "+0.290 %" judge --log "$(log inside_high 1.0029)"
expect inside_low    pass "-0.290 %" judge --log "$(log inside_low 0.9971)"
expect past_high     fail "+0.310 %" judge --log "$(log past_high 1.0031)"
expect past_low      fail "-0.310 %" judge --log "$(log past_low 0.9969)"
expect doubled       fail "+100.000 %" judge --log "$(log doubled 2.0)"
expect halved        fail "-50.000 %" judge --log "$(log halved 0.5)"
expect no_straps     fail "limit 0.3 %" judge --log "$(log no_straps 1.0 "$straps")"
expect missing_log   fail "No such file" judge --log "$work/nothing.log"
expect empty_log     fail "no figure ra_rsil_1k0_ohm" judge --log "$cases/empty.log"
expect missing_line  fail "no figure ra_rsil_1k0_ohm" judge --log "$cases/missing.log"
expect garbled_log   fail "is no number" judge --log "$cases/garbled.log"
expect nan_log       fail "not a positive number" judge --log "$cases/nan.log"
expect twice         fail "ra_rsil_1k0_ohm is printed twice" judge --log "$cases/twice.log"
# a view judged against a log of the hand figure
plain=$(log plain 1.0)
view() { judge --schematic "$1" --log "$plain"; }

expect missing_view  fail "No such file" view "$work/nothing.spice"
expect no_segment    fail "holds no segment of resistor A" view "$cases/no_segment.spice"
expect no_pattern    fail "names no pattern" view "$cases/no_pattern.spice"
expect unknown_type  fail "segment type rnokit" view "$cases/unknown_type.spice"
expect garbled_view  fail "no type, w or l" view "$cases/garbled_segment.spice"

# a pair so long that its port straps lie inside the limit must not pass
long=$(python3 "$check" --tag rsil_1k0 --schematic "$cases/long.spice" --hand | cut -d' ' -f1)
python3 -c "print(f'ra_rsil_1k0_ohm = {$long:.6f}')" > "$work/long.log"
expect insensitive   fail "would not catch a missing port strap" \
    judge --schematic "$cases/long.spice" --log "$work/long.log"

[ "$failures" -eq 0 ] || exit 1
