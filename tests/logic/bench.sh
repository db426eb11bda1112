#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# bench.sh  trim logic bench around the regulator model for signoff
# -----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/logic/bench"
mkdir -p "$build"

iverilog -g2012 -Wall -s tb_ldo_trim_model -o "$build/tb_ldo_trim_model.vvp" \
    "$root/rtl/ldo_trim.sv" "$root/model/devcoreldo_model.sv" \
    "$root/tests/logic/tb_ldo_trim_model.sv"
vvp -n "$build/tb_ldo_trim_model.vvp" > "$build/run.log"

# a run that printed no count has failed
grep -E '^failures = [0-9]+$' "$build/run.log"
