#!/bin/sh
set -e
half=$(awk "BEGIN { print $SIGNOFF_VDD / 2 }")
waves="/usr/bin/python3 tools/waves.py"

$waves freq "$SIGNOFF_DIR/vco.txt" --from 58e-9 --signal clk_out --level "$half"
$waves ratio "$SIGNOFF_DIR/vco.txt" --from 58e-9 --fast clk_out --slow div_out --level "$half"
