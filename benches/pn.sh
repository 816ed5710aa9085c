#!/bin/sh
set -e
impulse=$(/usr/bin/python3 tools/windows.py value isf_first)
first=$(awk "BEGIN { printf \"%.12g\", $impulse + 3e-12 }")

# --first is the middle of the first impulse, 3 ps after it starts to rise
/usr/bin/python3 tools/phase_noise.py "$SIGNOFF_DIR/isf.txt" --stage "$SIGNOFF_DIR/stage.txt" \
    --rppd "$SIGNOFF_DIR/rppd.txt" --temp "$SIGNOFF_TEMP" --node "v(xvco.o1p)" "v(xvco.o1n)" \
    --input "v(xvco.o3n)" "v(xvco.o3p)" --current "i(vsupply)" --vdd "v(vdd)" \
    --first "$first" --spacing 2.9363e-9 --count 24 --charge 1e-15
