#!/usr/bin/env bash
# ============================================================================
# sim.sh : simulate mapped counter against RTL in Icarus
# ============================================================================
set -euo pipefail

build=build/sta
models=${FLOW_HOME:?FLOW_HOME is not set}/platforms/asap7/verilog/stdcell
netlist=$build/counter_gates.v
mkdir -p "$build"

# ---- inputs ----------------------------------------------------------------
for file in "$netlist" \
            "$models/asap7sc7p5t_SIMPLE_RVT_TT_201020.v" \
            "$models/asap7sc7p5t_INVBUF_RVT_TT_201020.v" \
            "$models/asap7sc7p5t_AO_RVT_TT_201020.v" \
            "$models/asap7sc7p5t_OA_RVT_TT_201020.v" \
            "$models/asap7sc7p5t_SEQ_RVT_TT_220101.v"; do
    if [[ ! -f $file ]]; then
        echo "counter sim: missing $file" >&2
        exit 1
    fi
done

# ---- compile ---------------------------------------------------------------
# The kit models are passed with -l so that only the cells in use are
# elaborated, because every model file repeats the same UDP definitions.
# DFFHQNx1 comes from the kit SEQ model, not the ORFS dff.v rewrite.
if ! iverilog -g2005 -Wimplicit -Wportbind \
        -o "$build/counter_tb.vvp" \
        sta/counter_tb.v sta/counter.v "$netlist" \
        -l "$models/asap7sc7p5t_SIMPLE_RVT_TT_201020.v" \
        -l "$models/asap7sc7p5t_INVBUF_RVT_TT_201020.v" \
        -l "$models/asap7sc7p5t_AO_RVT_TT_201020.v" \
        -l "$models/asap7sc7p5t_OA_RVT_TT_201020.v" \
        -l "$models/asap7sc7p5t_SEQ_RVT_TT_220101.v" \
        > "$build/sim_compile.log" 2>&1; then
    grep -v "sorry: ifnone" "$build/sim_compile.log" >&2 || true
    echo "counter sim: compile failed" >&2
    exit 1
fi

# ---- run -------------------------------------------------------------------
status=0
vvp -n "$build/counter_tb.vvp" > "$build/sim.log" 2>&1 || status=$?
summary=$(grep -E '^counter sim: [0-9]+ cycles, [0-9]+ mismatches$' "$build/sim.log" || true)

if [[ $status -ne 0 || -z $summary || $summary != *", 0 mismatches" ]]; then
    cat "$build/sim.log" >&2
    echo "counter sim: failed (vvp exit $status)" >&2
    exit 1
fi
echo "$summary"
