#!/bin/sh
set -e
half=$(awk "BEGIN { print $SIGNOFF_VDD / 2 }")
waves="/usr/bin/python3 tools/waves.py"
steady=$(/usr/bin/python3 tools/windows.py value steady)

$waves freq "$SIGNOFF_DIR/vco.txt" --from "$steady" --signal clk_out --level "$half"
$waves ratio "$SIGNOFF_DIR/vco.txt" --from "$steady" --fast clk_out --slow div_out --level "$half"
