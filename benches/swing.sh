#!/bin/sh
set -e
half=$(awk "BEGIN { print $SIGNOFF_VDD / 2 }")
waves="/usr/bin/python3 tools/waves.py"

# Shell functions share their variables, so measure and run use names of their own.
measure() {
    path="$SIGNOFF_DIR/$1"
    $waves swing "$path" --from "$2" --to "$3" --pair xvco.o1p,xvco.o1n --pair xvco.o2p,xvco.o2n \
        --pair xvco.o3p,xvco.o3n --dc-low xvco.vrep --dc-high "$SIGNOFF_VDD"
    $waves duty "$path" --from "$2" --to "$3" --signal clk_out --level "$half"
    $waves ratio "$path" --from "$2" --to "$3" --fast clk_out --slow div_out --level "$half"
}

run() {
    wave=$1
    shift
    windows=$(/usr/bin/python3 tools/windows.py slots --start running_record --settle swing_settle "$@")
    while read -r start stop; do
        measure "$wave" "$start" "$stop"
    done <<EOF
$windows
EOF
}

run swing_mid.txt swing_mid0 swing_mid1 swing_mid2 swing_mid3 swing_mid4 swing_mid5 swing_mid6 swing_mid7
run swing_bottom.txt swing_bottom0 swing_bottom7:swing_settle_step
run swing_top.txt swing_top0 swing_top7:swing_settle_step
