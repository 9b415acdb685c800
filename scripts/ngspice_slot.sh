#!/usr/bin/env bash
# ngspice -b DECK, started once a core is free: usage ngspice_slot.sh POLL_SECONDS DECK
#
# signoff runs eight benches side by side and the command benches start several decks each,
# so without slots some forty runs share eight cores, and each then takes up to twice its CPU
# time alone. Every deck of the benches takes a slot first (a file locked for the run's life,
# freed when ngspice exits or is killed). LAPSEL_SLOTS sets their count; default, the cores
# this process may use.
set -u
if [ $# -ne 2 ]; then
    echo "usage: ngspice_slot.sh POLL_SECONDS DECK" >&2
    exit 2
fi
poll=$1
deck=$2
# nproc alone would take signoff's OMP_NUM_THREADS=1 for the count
slots=${LAPSEL_SLOTS:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}
case $slots in
    ''|*[!0-9]*|0) echo "ngspice_slot.sh: LAPSEL_SLOTS must be a count, not '$slots'" >&2; exit 2 ;;
esac
dir=${TMPDIR:-/tmp}/lapsel_slots.$(id -u)
mkdir -p "$dir"
while :; do
    for ((k = 0; k < slots; k++)); do
        exec {fd}>>"$dir/slot.$k"
        if flock -n "$fd"; then
            # ngspice keeps the locked descriptor
            exec ngspice -b "$deck"
        fi
        exec {fd}>&-
    done
    sleep "$poll"
done
