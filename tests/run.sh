#!/usr/bin/env bash
# Own tests, prediction check and signoff, closing with one tally line
set -u
cd "$(dirname "$0")/.."

passed=0
failed=0

# own unit tests
echo "== unit tests"
tclsh tests/all.tcl
if [ -r build/tests/counts.txt ]; then
    read -r good bad < build/tests/counts.txt
    passed=$((passed + good))
    failed=$((failed + bad))
else
    failed=$((failed + 1))
fi

# prediction check of every block
echo "== check-predict"
if make --no-print-directory check-predict; then
    passed=$((passed + 1))
else
    echo "check-predict failed"
    failed=$((failed + 1))
fi

# every width re-derived from its table rows
echo "== check-provenance"
if make --no-print-directory check-provenance; then
    passed=$((passed + 1))
else
    echo "check-provenance failed"
    failed=$((failed + 1))
fi

# guard rings and the common-centroid pair of every layout
echo "== check-layout"
if make --no-print-directory check-layout; then
    passed=$((passed + 1))
else
    echo "check-layout failed"
    failed=$((failed + 1))
fi

# the project's sign-off, whole
echo "== signoff run signoff/channel.toml"
signoff run signoff/channel.toml | tee build/signoff.out
status=${PIPESTATUS[0]}
verdict=$(tail -n 1 build/signoff.out)
echo "signoff verdict: $verdict (exit $status)"
if [ "$status" -eq 0 ]; then
    passed=$((passed + 1))
else
    failed=$((failed + 1))
fi

# open items
echo "== signoff/pending"
cat signoff/pending

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
