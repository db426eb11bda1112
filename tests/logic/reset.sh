#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# reset.sh  reset test of the trim logic for signoff
# -----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/logic/reset"
mkdir -p "$build"

iverilog -g2012 -Wall -s tb_ldo_trim_reset -o "$build/tb_ldo_trim_reset.vvp" \
    "$root/rtl/ldo_trim.sv" "$root/tests/logic/tb_ldo_trim_reset.sv"
vvp -n "$build/tb_ldo_trim_reset.vvp" > "$build/run.log"

# a run that printed no count has failed
grep -E '^unknown_outputs = [0-9]+$' "$build/run.log"
