#!/usr/bin/env bash
# ============================================================================
# signoff.sh : whole sign-off run of every flavour and its verdict
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

# Only a last line of SIGNOFF PASS is signed off. OPEN passes CI while every
# failing item stands in signoff/pending.
mkdir -p build
failed=0
for name in charge_ledger charge_ledger_l charge_ledger_sl; do
    log=build/signoff_$name.log
    set +e
    signoff run "signoff/$name.toml" 2>&1 | tee "$log"
    status=${PIPESTATUS[0]}
    set -e
    verdict=$(tail -n 1 "$log")
    echo "signoff $name exit $status: $verdict"
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ "$status" -eq 0 ] || failed=1 ;;
        *) failed=1 ;;
    esac
done
[ $failed -eq 0 ]
