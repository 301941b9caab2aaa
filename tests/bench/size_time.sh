#!/bin/bash
# Sizing time of every block against one ngspice .op of the sized block
#
# Reports only. Each block is sized into a scratch folder, its netlist is
# written, and one .op of the sized netlist with its load runs in the same
# job at tt, one thread each, so the ratio holds on a busy machine as well.

set -u
cd "$(dirname "$0")/../.."
blocks=${BLOCKS:-$(sed -n 's/^BLOCKS := //p' Makefile)}
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
status=0

seconds() {
    date +%s.%N
}

for block in $blocks; do
    deck=tests/bench/${block}_op.sp
    if [ ! -f "$deck" ]; then
        echo "$block: no benchmark deck $deck"
        status=1
        continue
    fi

    # size and write the netlist
    echo "$block: sizing"
    start=$(seconds)
    if ! tclsh sizer/size.tcl "$block" --out "$scratch" > "$scratch/$block.size.txt" 2>&1; then
        tail -n 5 "$scratch/$block.size.txt"
        echo "$block: sizing failed"
        status=1
        continue
    fi
    sized=$(seconds)
    tclsh sizer/write.tcl "$block" --out "$scratch" > /dev/null || { echo "$block: netlist failed"; status=1; continue; }

    # one operating point at tt with the spec's load, under check-predict's header
    run="$scratch/$block.op"
    mkdir -p "$run"
    if ! tclsh tests/bench/header.tcl "$block" "$scratch" "$run"; then
        echo "$block: no header for the .op"
        status=1
        continue
    fi
    cp "$deck" "$run/deck.sp"
    begun=$(seconds)
    (cd "$run" && ngspice -b deck.sp > ngspice.txt 2>&1)
    ended=$(seconds)
    if ! grep -q '^bench idd_ua' "$run/ngspice.txt"; then
        tail -n 5 "$run/ngspice.txt"
        echo "$block: the .op did not finish"
        status=1
        continue
    fi

    awk -v block="$block" -v start="$start" -v sized="$sized" -v begun="$begun" -v ended="$ended" \
        'BEGIN { printf "%s: sizing %.1f s, one .op %.1f s, ratio %.1f\n", block, sized - start, ended - begun, (sized - start) / (ended - begun) }'
done
exit $status
