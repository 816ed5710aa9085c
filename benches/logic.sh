#!/bin/sh
set -e

params=${1:-model/params}
out=${SIGNOFF_DIR:-build/logic}

for corner in tt ss_cold ss_hot ff_cold ff_hot; do
    if [ ! -f "$params/$corner.txt" ]; then
        echo "logic: model parameters $params/$corner.txt are missing" >&2
        exit 1
    fi
done

bottom=$(/usr/bin/python3 tools/windows.py value vtune_bottom)
top=$(/usr/bin/python3 tools/windows.py value vtune_top)

mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -o "$out/logic.vvp" -s pearl_search_tb \
    -Ppearl_search_tb.PARAMS_DIR="\"$params\"" -Ppearl_search_tb.VTUNE_BOTTOM="$bottom" \
    -Ppearl_search_tb.VTUNE_TOP="$top" \
    tb/search_reference.sv tb/unknown_monitor.sv tb/search_cases.sv tb/search_corner.sv tb/pearl_search_tb.sv \
    model/pearl_vco_model.sv rtl/pearl_search.sv

# A hung simulation ends here with a non-zero exit, and its figures are never printed.
timeout 600 vvp -n "$out/logic.vvp"
