#!/bin/sh
set -e
half=$(awk "BEGIN { print $SIGNOFF_VDD / 2 }")
steady=$(/usr/bin/python3 tools/windows.py value running_record)

/usr/bin/python3 tools/waves.py push "$SIGNOFF_DIR/pushing_0.05" "$SIGNOFF_DIR/pushing_0" \
    "$SIGNOFF_DIR/pushing_-0.05" --from "$steady" --signal clk_out --level "$half"
/usr/bin/python3 tools/waves.py push "$SIGNOFF_DIR/pushing_ground_0.05" "$SIGNOFF_DIR/pushing_0" \
    "$SIGNOFF_DIR/pushing_ground_-0.05" --name push_ground_pct --from "$steady" --signal clk_out --level "$half"
