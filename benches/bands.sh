#!/bin/sh
set -e
table="$SIGNOFF_DIR/bands.table"
windows="/usr/bin/python3 tools/windows.py"
: > "$table"

slots=$($windows slots --start running_record --settle frequency_settle frequency_slot frequency_slot frequency_slot frequency_slot \
    frequency_slot frequency_slot frequency_slot frequency_slot)
for point in bottom mid top; do
    vtune=$($windows value "vtune_$point")
    band=0
    while read -r start stop; do
        line=$(/usr/bin/python3 tools/waves.py freq "$SIGNOFF_DIR/bands_$point.txt" --from "$start" --to "$stop" \
            --signal d3 --level 0)
        echo "$band $vtune ${line#*= }" >> "$table"
        band=$((band + 1))
    done <<EOF
$slots
EOF
done

/usr/bin/python3 tools/waves.py bands "$table"
