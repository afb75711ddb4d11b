#!/bin/sh
# ============================================================================
# convert_netlist.sh : kit R netlist for ngspice, apart from kit.rs
# ============================================================================
set -eu
mkdir -p "$(dirname "$1")"
sed -e 's/ *\$.*//' -e 's/[[:space:]]*$//' -e '/^+$/d' -e '/^[Mm]/{s/^/N/;s/ [Ww]=[^ ]*//g;}' "$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp" > "$1"
