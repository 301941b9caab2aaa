#!/usr/bin/env bash
# Own tests, prediction check and signoff, closing with one tally line
set -u
cd "$(dirname "$0")/.."

passed=0
failed=0

# timed stages go to the CI's log, or to a fresh one of this run's own
if [ -z "${CI_STAGES:-}" ]; then
    CI_STAGES=build/tests/stages.txt
    rm -f "$CI_STAGES"
fi
stage() {
    bash .ci/stage "$CI_STAGES" "$@"
}

# own unit tests
echo "== unit tests"
stage unit-tests tclsh tests/all.tcl
if [ -r build/tests/counts.txt ]; then
    read -r good bad < build/tests/counts.txt
    passed=$((passed + good))
    failed=$((failed + bad))
else
    failed=$((failed + 1))
fi

# Run one make target as one counted check
check() {
    echo "== $1"
    if stage "$1" make --no-print-directory "$1"; then
        passed=$((passed + 1))
    else
        echo "$1 failed"
        failed=$((failed + 1))
    fi
}

# prediction, provenance and layout checks of every block
check check-predict
check check-mismatch
check check-provenance
check check-layout
check check-retarget

# the project's sign-off, whole
echo "== signoff run signoff/channel.toml"
stage signoff-run signoff run signoff/channel.toml | tee build/signoff.out
status=${PIPESTATUS[0]}
verdict=$(tail -n 1 build/signoff.out)
echo "signoff verdict: $verdict (exit $status)"
if [ "$status" -eq 0 ]; then
    passed=$((passed + 1))
else
    failed=$((failed + 1))
fi

# the run's extracted wiring against the wiring that the sizes assumed
check check-wiring

# open items
echo "== signoff/pending"
cat signoff/pending

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
