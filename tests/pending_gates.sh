#!/usr/bin/env bash
# ============================================================================
# pending_gates.sh : cases of the pending-list gate check
# ============================================================================
set -uo pipefail
cd "$(dirname "$0")/.."

folder=$(mktemp -d "${TMPDIR:-/tmp}/charge-ledger-gates.XXXXXX")
mkdir -p "$folder/signoff"
printf 'include = "x"\n[[corner]]\nname = "tt"\nlib  = ["a.lib"]\n' > "$folder/signoff/charge_ledger.toml"
printf 'include = "x"\n' > "$folder/signoff/charge_ledger_l.toml"
failed=0

# Expects a verdict (pass or fail) for a pending list of one row
case_of() {
    local verdict="$1" row="$2"
    printf '# list\n%s  reason\n' "$row" > "$folder/pending"
    if bash scripts/pending_gates.sh "$folder/pending" "$folder/signoff" > /dev/null 2>&1; then
        got=pass
    else
        got=fail
    fi
    [ "$got" = "$verdict" ] || { echo "pending_gates: '$row' gave $got, not $verdict" >&2; failed=$((failed + 1)); }
}

case_of pass "charge_ledger:liberty:ff/present"
case_of pass "charge_ledger_l:arcs:run"
case_of pass "charge_ledger_l:reference:run"
case_of fail "charge_ledger:arcs:run"
case_of fail "charge_ledger:reference:DFFHQNx1_ASAP7_75t_R/tt"
case_of fail "charge_ledger_l:arcs:DFFHQNx1_ASAP7_75t_L/tt/energy/QN"
case_of fail "charge_ledger_sl:arcs:run"
case_of fail "gate:solver-ledger"

# a missing list fails
bash scripts/pending_gates.sh "$folder/none" "$folder/signoff" > /dev/null 2>&1 && { echo "pending_gates: a missing list passed" >&2; failed=$((failed + 1)); }

rm -rf "$folder"
echo "$(( failed == 0 ? 1 : 0 )) passed, $failed failed"
[ $failed -eq 0 ]
