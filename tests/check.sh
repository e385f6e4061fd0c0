# Sourced by the shell tests: check NAME CONDITION prints ok or FAIL and counts failures
failures=0

check() {
    if eval "$2"; then
        echo "ok   $1"
    else
        echo "FAIL $1"
        failures=$((failures + 1))
    fi
}
