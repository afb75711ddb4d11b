#!/usr/bin/env bash
# ============================================================================
# install.sh : tools and release build for charge-ledger
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

# Rust toolchain, cargo home inside the clone
export RUSTUP_HOME="${RUSTUP_HOME:-/root/.rustup}"
export CARGO_HOME="$PWD/.cargo-home"
if ! command -v cargo >/dev/null 2>&1; then
    export PATH="/root/.cargo/bin:$PATH"
fi
command -v cargo >/dev/null 2>&1 || { echo "install: no cargo (RUSTUP_HOME=$RUSTUP_HOME)" >&2; exit 1; }

# Debian packages the scripts call, by command and package
missing=()
for pair in gzip:gzip rsync:rsync gawk:gawk iverilog:iverilog; do
    command -v "${pair%%:*}" >/dev/null 2>&1 || missing+=("${pair#*:}")
done
if [ "${INSTALL_LIST_MISSING:-}" = 1 ]; then
    echo "${missing[@]}"
    exit 0
fi
if [ "${#missing[@]}" -gt 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# Machine tools, which no registry serves
for tool in ngspice yosys sta signoff; do
    command -v "$tool" >/dev/null 2>&1 || { echo "install: $tool is not on PATH" >&2; exit 1; }
done
for path in "${PDK_ROOT:?PDK_ROOT is not set}/asap7" "${FLOW_HOME:?FLOW_HOME is not set}/platforms/asap7"; do
    [ -d "$path" ] || { echo "install: $path is missing" >&2; exit 1; }
done

cargo build --release --locked
