#!/usr/bin/env bash
# ============================================================================
# signoff.sh : whole sign-off run and its verdict
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

# Only a last line of SIGNOFF PASS is signed off. OPEN passes CI while every
# failing item stands in signoff/pending.
log=build/signoff.log
mkdir -p build
set +e
signoff run signoff/charge_ledger.toml 2>&1 | tee "$log"
status=${PIPESTATUS[0]}
set -e
verdict=$(tail -n 1 "$log")
echo "signoff exit $status: $verdict"
case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ "$status" -eq 0 ] ;;
    *) exit 1 ;;
esac
