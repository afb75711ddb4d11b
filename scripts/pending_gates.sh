#!/usr/bin/env bash
# ============================================================================
# pending_gates.sh : accuracy gates that stand on the pending list
# ============================================================================
# Usage: pending_gates.sh PENDING SIGNOFF_FOLDER
set -euo pipefail

pending=${1:?usage: pending_gates.sh PENDING SIGNOFF_FOLDER}
folder=${2:?usage: pending_gates.sh PENDING SIGNOFF_FOLDER}
[ -f "$pending" ] || { echo "pending_gates: $pending is missing" >&2; exit 1; }

# The kit median, unseen points (signoff arcs), timed paths and the solver
# against ngspice may never stand on the list. The one exception is the run
# row of a flavour whose configuration has no lib yet, where signoff finds
# nothing to judge.
gates=""
while read -r key _; do
    case "$key" in
        gate:*)
            gates+="$key"$'\n' ;;
        charge_ledger*:arcs*|charge_ledger*:reference*)
            config=$folder/${key%%:*}.toml
            if [[ $key =~ ^[a-z_]+:(arcs|reference):run$ && -f $config ]] && ! grep -q -E '^\s*lib\s*=' "$config"; then
                continue
            fi
            gates+="$key"$'\n' ;;
    esac
done < <(grep -v -E '^\s*(#|$)' "$pending" || true)

if [ -n "$gates" ]; then
    echo "accuracy gates stand on $pending:" >&2
    printf '%s' "$gates" >&2
    exit 1
fi
