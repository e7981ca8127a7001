#!/usr/bin/env bash
# ----------------------------------------------------------------------
# test_cappair_hand_cases.sh  cases of the capacitor hand calculation
# ----------------------------------------------------------------------

set -u
top=$(cd "$(dirname "$0")/.." && pwd)
check=$top/tests/test_cappair_hand.py
cases=$top/tests/cases/hand
work=$top/build/tests/cappair_hand
rm -rf "$work"
mkdir -p "$work"
failures=0

hand=$(python3 "$check" --hand) || { echo "FAIL cappair hand cases: no hand figure"; exit 1; }

label="cappair hand"
. "$top/tests/expect.sh"

# a log that reports the hand figure times a factor
log() {
    python3 -c "print(f'ca_ppf_ff = {$hand * $2:.6f}')" > "$work/$1.log"
    echo "$work/$1.log"
}

expect inside_high   pass "+0.190 %" python3 "$check" --log "$(log inside_high 1.0019)"
expect inside_low    pass "-0.190 %" python3 "$check" --log "$(log inside_low 0.9981)"
expect past_high     fail "+0.210 %" python3 "$check" --log "$(log past_high 1.0021)"
expect past_low      fail "-0.210 %" python3 "$check" --log "$(log past_low 0.9979)"
expect doubled       fail "+100.000 %" python3 "$check" --log "$(log doubled 2.0)"
expect missing_log   fail "No such file" python3 "$check" --log "$work/nothing.log"
expect garbled_log   fail "could not convert" python3 "$check" --log "$cases/garbled.log"
expect twice         fail "holds 2 lines 'ca_ppf_ff" python3 "$check" --log "$cases/twice.log"
expect no_unit_a     fail "holds no unit of capacitor A" \
    python3 "$check" --schematic "$cases/no_unit_a.spice" --log "$(log plain 1.0)"
expect missing_spice fail "No such file" \
    python3 "$check" --schematic "$work/nothing.spice" --log "$(log plain2 1.0)"

[ "$failures" -eq 0 ] || exit 1
