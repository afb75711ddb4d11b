#!/usr/bin/env bash
# ============================================================================
# two_jobs.sh : two ledger jobs at once on one build folder
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

binary=target/release/charge-ledger
flop=DFFHQNx1_ASAP7_75t_R
latch=DHLx1_ASAP7_75t_R
flop_code='001>100'
latch_code='010>111'

[ -x "$binary" ] || { echo "two_jobs: $binary is not built" >&2; exit 1; }
build=$(mktemp -d "${TMPDIR:-/tmp}/charge-ledger-two-jobs.XXXXXX")
echo "two_jobs: build folder $build"
failed=0

fail() {
    echo "two_jobs: $*" >&2
    failed=$((failed + 1))
}

# Starts one command per cell at once, then waits for each
together() {
    local stage="$1" flop_args="$2" latch_args="$3"
    "$binary" --build "$build" $stage --cell $flop $flop_args > "$build/$stage.flop.out" 2>&1 &
    local flop_pid=$!
    "$binary" --build "$build" $stage --cell $latch $latch_args > "$build/$stage.latch.out" 2>&1 &
    local latch_pid=$!
    wait $flop_pid || { cat "$build/$stage.flop.out" >&2; fail "$stage of $flop failed"; }
    wait $latch_pid || { cat "$build/$stage.latch.out" >&2; fail "$stage of $latch failed"; }
    [ $failed -eq 0 ] || { echo "0 passed, $failed failed"; exit 1; }
}

only_file() {
    echo "$build/ledger/tt/R/$1.ngspice.only_${2/>/_}.csv"
}

# ============================================================================
# Both jobs at once
# ============================================================================

# device tables for the window doubling, which runs on the solver
"$binary" --build "$build" sweep > "$build/sweep.out" 2>&1 || { cat "$build/sweep.out" >&2; echo "two_jobs: sweep failed" >&2; exit 1; }

together setup "" ""
together ledger "--only $flop_code" "--only $latch_code"

# ============================================================================
# Checks
# ============================================================================

# set-up files
for cell in $flop $latch; do
    file="$build/setup/tt/R/$cell.toml"
    grep -q "^cell *= *\"$cell\"$" "$file" 2>/dev/null || fail "$file missing or not of $cell"
done
[ ! -e "$build/setup/tt.toml" ] && [ ! -e "$build/setup/tt/R.toml" ] || fail "a corner-wide set-up file was written"

# one row each, of its own transition
for pair in "$flop $flop_code" "$latch $latch_code"; do
    read -r cell code <<< "$pair"
    file=$(only_file "$cell" "$code")
    [ -f "$file" ] || { fail "$file missing"; continue; }
    [ "$(wc -l < "$file")" -eq 2 ] || fail "$file does not hold exactly one row"
    [ "$(sed -n 2p "$file" | cut -d, -f1)" = "$code" ] || fail "$file holds no row $code"
done

# run folders, one a job, each naming its own cell only
jobs=$(ls "$build/runs" | tr '\n' ' ')
[ "$jobs" = "$flop-tt-R $flop-tt-R-solver $latch-tt-R $latch-tt-R-solver sweep-tt-R " ] || fail "run folders are '$jobs'"
for pair in "$flop $latch $flop_code" "$latch $flop $latch_code"; do
    read -r cell other code <<< "$pair"
    folder="$build/runs/$cell-tt-R"
    [ -d "$folder" ] || { fail "$folder missing"; continue; }
    for job in "$folder" "$folder-solver"; do
        if grep -rqil "$other" "$job"; then
            fail "$job holds files of $other: $(grep -ril "$other" "$job" | head -3 | tr '\n' ' ')"
        fi
    done
    ls "$folder"/*/"ledger_${cell}_${code/>/_}.sp" > /dev/null 2>&1 || fail "$folder holds no ledger deck of $code"
    for deck in "$folder"/*/*.sp; do
        [ -f "${deck%.sp}.log" ] || fail "$deck has no log beside it"
    done
done

# each row as the job alone gives it
for pair in "$flop $flop_code" "$latch $latch_code"; do
    read -r cell code <<< "$pair"
    file=$(only_file "$cell" "$code")
    [ -f "$file" ] || continue
    cp "$file" "$file.together"
    "$binary" --build "$build" ledger --cell "$cell" --only "$code" > "$build/alone.$cell.out" 2>&1 \
        || { cat "$build/alone.$cell.out" >&2; fail "ledger of $cell alone failed"; continue; }
    cmp -s "$file" "$file.together" || fail "$cell $code differs from the same job alone"
done

if [ $failed -eq 0 ]; then
    echo "two_jobs: both rows and both run folders are their own"
    rm -rf "$build"
fi
echo "$(( failed == 0 ? 1 : 0 )) passed, $failed failed"
[ $failed -eq 0 ]
