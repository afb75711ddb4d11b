#!/usr/bin/env bash
# ============================================================================
# check.sh : tests, characterisation, tool reads and sign-off
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

step() {
    local label="$1"
    shift
    local started=$SECONDS
    echo "=== $label"
    "$@"
    echo "=== $label: $((SECONDS - started)) s"
}

step "install"            source scripts/install.sh
step "unit tests"         cargo test --release --locked
step "pending-list gates" bash tests/pending_gates.sh
step "two jobs at once"   bash tests/two_jobs.sh
step "characterisation"   target/release/charge-ledger all
step "hand calculations"  target/release/charge-ledger hand

# The host's speed, so that budget figures of two hosts can be compared
bench_times=build/ledger/tt/R/DFFHQNx1_ASAP7_75t_R.ngspice.seconds.csv
awk -F, 'NR > 1 { sum += $2; count++ } END { if (count == 0) exit 1; printf "=== host: ngspice DFFHQNx1 ledger bench %.2f s, mean of %d benches\n", sum / count, count }' "$bench_times"
step "hand-written cases" bash -c "target/release/charge-ledger case tests/cases/dffhqnx1_000_100.sp --transition '000>100' \
    && target/release/charge-ledger case tests/cases/dffhqnx1_001_100.sp --transition '001>100' \
    && target/release/charge-ledger case tests/cases/dffhqnx1_000_010.sp --transition '000>010' \
    && target/release/charge-ledger delay-case tests/cases/dffhqnx1_clk_qn.sp"
step "probes"             target/release/charge-ledger probe tests/cases/probes.txt
step "OpenSTA and Yosys"  bash sta/run.sh build/liberty/tt/charge_ledger_R_tt.lib
step "STA power"          target/release/charge-ledger sta-power
step "sign-off"           bash scripts/signoff.sh
