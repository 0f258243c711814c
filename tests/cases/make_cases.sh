#!/bin/sh
# Build the ngspice-made test inputs (*.ngraw) from the decks beside this script.
set -e
cd "$(dirname "$0")"
for deck in tee_sp.cir reflect_sp.cir active_sp.cir rc_tran.cir noise_shunt.cir; do
    ngspice -b "$deck" > /dev/null
done
python3 latchup_cases.py .
python3 via_cases.py .
