# ----------------------------------------------------------------------
# expect.sh  verdict of a check on one test case
# ----------------------------------------------------------------------
# Sourced by a case runner, which sets label, work and failures.

# expect NAME pass|fail TEXT COMMAND...
# A pass must exit 0 and a fail non-zero, and the output must hold TEXT,
# so that a case passes or fails for its own reason.
expect() {
    local name=$1 wanted=$2 text=$3 got
    shift 3
    if "$@" > "$work/$name.out" 2>&1; then got=pass; else got=fail; fi
    if [ "$got" = "$wanted" ] && grep -qF -- "$text" "$work/$name.out"; then
        echo "PASS $label $name (the check says $got: $text)"
    else
        echo "FAIL $label $name: the check says $got, wanted $wanted with '$text'"
        sed 's/^/    /' "$work/$name.out"
        failures=$((failures + 1))
    fi
}
