#!/bin/sh
set -e
half=$(awk "BEGIN { print $SIGNOFF_VDD / 2 }")

for run in startup restart; do
    /usr/bin/python3 tools/waves.py startup "$SIGNOFF_DIR/$run.txt" --en en --kick xvco.kick --vbn xvco.vbn \
        --supply "i(vsupply)" --level "$half" --pair xvco.o1p,xvco.o1n --pair xvco.o2p,xvco.o2n \
        --pair xvco.o3p,xvco.o3n
done
