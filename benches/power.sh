#!/bin/sh
set -e
half=$(awk "BEGIN { print $SIGNOFF_VDD / 2 }")
waves="/usr/bin/python3 tools/waves.py"
steady=$(/usr/bin/python3 tools/windows.py value running_record)
file="$SIGNOFF_DIR/power.txt"

$waves power "$file" --from "$steady" --current "i(vsupply)" --vdd vdd --clock clk_out --level "$half"
$waves duty "$file" --from "$steady" --signal clk_out --level "$half"
$waves ratio "$file" --from "$steady" --fast clk_out --slow div_out --level "$half"
