#!/bin/sh
set -e
half=$(awk "BEGIN { print $SIGNOFF_VDD / 2 }")

/usr/bin/python3 tools/waves.py startup "$SIGNOFF_DIR/startup.txt" --en en --kick xvco.kick --vbn xvco.vbn \
    --level "$half" --pair xvco.xring.o1p,xvco.xring.o1n --pair xvco.xring.o2p,xvco.xring.o2n \
    --pair xvco.xring.o3p,xvco.xring.o3n
