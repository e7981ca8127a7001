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

# expect NAME pass|fail ARGS...
expect() {
    local name=$1 wanted=$2
    shift 2
    if python3 "$check" "$@" > "$work/$name.out" 2>&1; then got=pass; else got=fail; fi
    if [ "$got" = "$wanted" ]; then
        echo "PASS cappair hand $name (the check says $got)"
    else
        echo "FAIL cappair hand $name: the check says $got, wanted $wanted"
        sed 's/^/    /' "$work/$name.out"
        failures=$((failures + 1))
    fi
}

# a log that reports the hand figure times a factor
log() {
    python3 -c "print(f'ca_ppf_ff = {$hand * $2:.6f}')" > "$work/$1.log"
    echo "$work/$1.log"
}

expect inside_high  pass --log "$(log inside_high 1.0019)"
expect inside_low   pass --log "$(log inside_low 0.9981)"
expect past_high    fail --log "$(log past_high 1.0021)"
expect past_low     fail --log "$(log past_low 0.9979)"
expect doubled      fail --log "$(log doubled 2.0)"
expect missing_log  fail --log "$work/nothing.log"
expect garbled_log  fail --log "$cases/garbled.log"
expect twice        fail --log "$cases/twice.log"
expect no_unit_a    fail --schematic "$cases/no_unit_a.spice" --log "$(log plain 1.0)"
expect missing_spice fail --schematic "$work/nothing.spice" --log "$(log plain2 1.0)"

[ "$failures" -eq 0 ] || exit 1
