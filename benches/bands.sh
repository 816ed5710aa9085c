#!/bin/sh
set -e
table="$SIGNOFF_DIR/bands.table"
: > "$table"

for vtune in 0.65 0.8 0.95; do
    for band in 0 1 2 3 4 5 6 7; do
        start=$(awk "BEGIN { print (55 + 6 * $band) * 1e-9 }")
        stop=$(awk "BEGIN { print (59 + 6 * $band) * 1e-9 }")
        line=$(/usr/bin/python3 tools/waves.py freq "$SIGNOFF_DIR/bands_$vtune" --from "$start" --to "$stop" \
            --signal d3 --level 0)
        echo "$band $vtune ${line#*= }" >> "$table"
    done
done

/usr/bin/python3 tools/waves.py bands "$table"
