#!/bin/sh
set -e
steady=$(/usr/bin/python3 tools/windows.py value core_steady)

/usr/bin/python3 tools/waves.py freq "$SIGNOFF_DIR/core.txt" --from "$steady" --signal ring --level 0
