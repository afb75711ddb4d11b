#!/usr/bin/env bash
# ============================================================================
# main.sh : default characterisation run (TT, R cells)
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
source scripts/install.sh
target/release/charge-ledger all "$@"
