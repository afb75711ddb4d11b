#!/usr/bin/env bash
# ============================================================================
# sta_run.sh : run one OpenSTA script, fail on any warning
# ============================================================================
set -euo pipefail

if [[ $# -ne 2 ]]; then
    echo "usage: sta/sta_run.sh SCRIPT.tcl LIBERTY" >&2
    exit 2
fi
script=$1
liberty=$2
name=$(basename "$script" .tcl)
log=build/sta/$name.log
mkdir -p build/sta

for file in "$script" "$liberty"; do
    if [[ ! -f $file ]]; then
        echo "$name: missing $file" >&2
        exit 1
    fi
done

# ---- run -------------------------------------------------------------------
status=0
STA_LIBERTY=$liberty sta -no_init -no_splash -exit "$script" > "$log" 2>&1 || status=$?

# ---- verdict ---------------------------------------------------------------
# OpenSTA 3.1 prints "Warning 1130: ..." and "Error: ...", so both forms of
# the tag are matched.
problems=$(grep -E '^(Warning|Error)( [0-9]+)?:' "$log" || true)
summary=$(grep -E "^$name: " "$log" || true)

if [[ $status -ne 0 || -n $problems || -z $summary ]]; then
    [[ -n $problems ]] && echo "$problems" >&2
    echo "$name: failed (sta exit $status, log $log)" >&2
    exit 1
fi
echo "$summary"
