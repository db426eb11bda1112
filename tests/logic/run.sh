#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh  compiles and runs the trim logic testbenches in Icarus
# -----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/logic/tests"
mkdir -p "$build"

command -v iverilog > /dev/null || { echo "iverilog not found"; exit 1; }
command -v vvp      > /dev/null || { echo "vvp not found"; exit 1; }

status=0
for bench in tb_ldo_trim tb_ldo_trim_reset tb_ldo_trim_model; do
    echo "=== $bench"
    sources=("$root/rtl/ldo_trim.sv")
    [ "$bench" = tb_ldo_trim_model ] && sources+=("$root/model/devcoreldo_model.sv")
    iverilog -g2012 -Wall -s "$bench" -o "$build/$bench.vvp" \
        "${sources[@]}" "$root/tests/logic/$bench.sv"

    # vvp returns 0 after $finish, so the closing lines are checked as well
    log="$build/$bench.log"
    if ! vvp -n "$build/$bench.vvp" | tee "$log"; then
        status=1
    fi
    case $bench in
        tb_ldo_trim)       grep -Eq '^[0-9]+ passed, 0 failed$' "$log" || status=1 ;;
        tb_ldo_trim_reset) grep -Eq '^unknown_outputs = 0$'       "$log" || status=1 ;;
        tb_ldo_trim_model) grep -Eq '^failures = 0$'              "$log" || status=1 ;;
    esac
done

if [ "$status" -ne 0 ]; then
    echo "logic tests FAILED"
fi
exit "$status"
