#!/usr/bin/env bash
# Stand-in for ngspice in the slot tests: ngspice -b DECK. Writes "start DECK" and
# "end DECK" to $FAKE_TRACE around a short wait, prints x = 1, and exits with the
# status that the deck's first line names ("* exit N"), else 0.
trace=${FAKE_TRACE:?}
deck=$2
echo "start $(basename "$deck")" >> "$trace"
sleep 0.3
echo "end $(basename "$deck")" >> "$trace"
echo "x = 1"
status=$(sed -n '1s/^\* exit \([0-9]*\)$/\1/p' "$deck")
exit "${status:-0}"
