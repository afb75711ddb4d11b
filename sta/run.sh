#!/usr/bin/env bash
# ============================================================================
# run.sh : counter mapping, simulation and OpenSTA checks
# ============================================================================
set -euo pipefail

if [[ $# -ne 1 ]]; then
    echo "usage: sta/run.sh LIBERTY" >&2
    exit 2
fi
liberty=$1
build=build/sta
nldm=${FLOW_HOME:?FLOW_HOME is not set}/platforms/asap7/lib/NLDM
flop=DFFHQNx1_ASAP7_75t_R

if [[ ! -f sta/run.sh ]]; then
    echo "run.sh: start from the repository root" >&2
    exit 2
fi
if [[ ! -f $liberty ]]; then
    echo "run.sh: missing Liberty $liberty" >&2
    exit 1
fi
# Yosys splits its commands on whitespace.
if [[ $liberty =~ [[:space:]] ]]; then
    echo "run.sh: Liberty path must not contain whitespace" >&2
    exit 2
fi
mkdir -p "$build/kit"

# ---- steps -----------------------------------------------------------------
synth() {
    local family file script
    rm -f "$build/counter_mapped.v" "$build/counter_gates.v"

    for family in simple:SIMPLE_RVT_TT_nldm_211120 invbuf:INVBUF_RVT_TT_nldm_220122 \
                  ao:AO_RVT_TT_nldm_211120 oa:OA_RVT_TT_nldm_211120; do
        file=$nldm/asap7sc7p5t_${family#*:}.lib.gz
        gzip -dc "$file" > "$build/kit/${family%%:*}.lib.part" || return 1
        mv "$build/kit/${family%%:*}.lib.part" "$build/kit/${family%%:*}.lib" || return 1
    done

    script=$(< sta/counter.ys) || return 1
    printf '%s\n' "${script//@LIBERTY@/"$liberty"}" > "$build/counter.ys"
    if ! yosys -q -l "$build/synth.log" -s "$build/counter.ys" > /dev/null; then
        grep -E '^ERROR' "$build/synth.log" >&2
        echo "synth: Yosys failed, see $build/synth.log" >&2
        return 1
    fi

    # ABC prints its own notes as "ABC: Warning:", which are expected.
    if grep -E '^Warning:' "$build/synth.log" >&2; then
        echo "synth: Yosys warnings, see $build/synth.log" >&2
        return 1
    fi

    local flops cells
    flops=$(grep -c -E "^ +$flop " "$build/counter_mapped.v" || true)
    cells=$(grep -c -E '^ +[A-Za-z0-9_]+_ASAP7_75t_R ' "$build/counter_mapped.v" || true)
    if [[ $flops -ne 4 ]]; then
        echo "synth: $flops instances of $flop, expected 4" >&2
        return 1
    fi
    echo "synth: counter mapped, $flops $flop of $cells cells"
}

sim()      { sta/sim.sh; }
read_lib() { sta/sta_run.sh sta/read_lib.tcl "$liberty"; }
gated()    { sta/sta_run.sh sta/gated.tcl "$liberty"; }

# ---- run -------------------------------------------------------------------
# Steps run where errexit is suspended, so each step checks the status of
# every command that can fail. All steps run even after a failure, and synth
# removes the old netlists first so that later steps cannot pass on stale
# output.
failed=0
for step in synth sim read_lib gated; do
    status=0
    output=$("$step" 2> "$build/$step.err") || status=$?
    detail=$(printf '%s\n' "$output" | sed -E 's/^[a-z_ ]+: //' | paste -sd ';' | sed 's/;/; /g')
    if [[ $status -eq 0 ]]; then
        printf '%-9s pass  %s\n' "$step" "$detail"
    else
        failed=1
        printf '%-9s FAIL  %s\n' "$step" "$(head -n 1 "$build/$step.err")"
    fi
done
exit $failed
