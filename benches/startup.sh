#!/bin/sh
set -e
half=$(awk "BEGIN { print $SIGNOFF_VDD / 2 }")

/usr/bin/python3 tools/waves.py startup "$SIGNOFF_DIR/startup.txt" --en en --kick xvco.kick --vbn xvco.vbn \
    --level "$half" --pair xvco.o1p,xvco.o1n --pair xvco.o2p,xvco.o2n \
    --pair xvco.o3p,xvco.o3n
