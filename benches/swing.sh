#!/bin/sh
set -e
half=$(awk "BEGIN { print $SIGNOFF_VDD / 2 }")
waves="/usr/bin/python3 tools/waves.py"

measure() {
    file="$SIGNOFF_DIR/$1"
    start=$(awk "BEGIN { print (54.5 + 22 * $2) * 1e-9 }")
    stop=$(awk "BEGIN { print (75 + 22 * $2) * 1e-9 }")
    $waves swing "$file" --from "$start" --to "$stop" --pair xvco.o1p,xvco.o1n \
        --pair xvco.o2p,xvco.o2n --pair xvco.o3p,xvco.o3n
    $waves duty "$file" --from "$start" --to "$stop" --signal clk_out --level "$half"
    $waves ratio "$file" --from "$start" --to "$stop" --fast clk_out --slow div_out --level "$half"
}

for slot in 0 1 2 3 4 5 6 7; do
    measure swing_mid.txt $slot
done
for point in 0.65 0.95; do
    measure "swing_$point" 0
    measure "swing_$point" 1
done
