#!/usr/bin/env bash
# Runs the second-review study decks and prints their figures
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../../.." && pwd)
decks=$root/tests/cases/review2
scratch=$root/build/review2
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"

# The machine's PDK names another kit, and ngspice defaults to two threads.
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1

mkdir -p "$scratch"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$scratch/"

status=0

# run DECK LABEL PROCESS TEMP VDD VDDH, where "-" keeps the deck's own value
run() {
    local deck=$1 label=$2 process=$3 temp=$4 vdd=$5 vddh=$6
    local copy=$scratch/${deck}_$label.sp
    local log=$scratch/${deck}_$label.log
    local edits=()

    [ "$process" != - ] && edits+=(-e "s/^\(\.lib cornerMOS[hl]v\.lib\) mos_[a-z]*$/\1 mos_$process/")
    [ "$temp" != - ] && edits+=(-e "s/^\.temp .*/.temp $temp/")
    [ "$vdd" != - ] && edits+=(-e "s/^\.param vdd = .*/.param vdd = $vdd/")
    [ "$vddh" != - ] && edits+=(-e "s/^\.param vddh = .*/.param vddh = $vddh/")
    sed "${edits[@]}" "$decks/$deck.sp" > "$copy"

    echo "== $deck $label"
    if (cd "$scratch" && ngspice -b "$copy" > "$log" 2>&1); then
        grep -E '^[a-z0-9_]+ = ' "$log" || true
    else
        echo "ngspice failed, see $log"
        status=1
    fi
}

# static current, every corner of make check and make corners
run case1_static typ tt 25 1.2 3.3
run case1_static slow ss 125 1.08 3.0
run case1_static fast ff -40 1.32 3.6

# swing with a 5% tail offset
run case2_swing slow ss 125 1.08 -
run case2_swing typ tt 25 1.2 -
run case2_swing fast ff -40 1.32 -

# contention at VDD 1.08 V and VDDH 3.6 V, 125 C and -40 C inside each deck
run case3_driver ss ss - - -
run case4_cold ss ss - - -
run case4_cold sf sf - - -

# VDD lost while X is high
run case5_vdd_loss typ tt 25 1.2 3.3

exit $status
