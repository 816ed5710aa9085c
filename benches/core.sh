#!/bin/sh
set -e
/usr/bin/python3 tools/waves.py freq "$SIGNOFF_DIR/core.txt" --from 40e-9 --signal ring --level 0
