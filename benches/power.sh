#!/bin/sh
set -e
half=$(awk "BEGIN { print $SIGNOFF_VDD / 2 }")

/usr/bin/python3 tools/waves.py power "$SIGNOFF_DIR/power.txt" --from 58e-9 --current "i(vsupply)" --vdd vdd \
    --clock clk_out --level "$half"
