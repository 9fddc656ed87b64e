#!/usr/bin/env bash
# A missing tool or file, a compile error, a crash or a run that ends without its count stops the
# script with a non-zero status, and only a bench that runs to its end prints its figure.
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

# SELF-CHECKING BENCH AROUND THE MODEL
# One run for each fit of the model (tt, slow and fast, at their own supply and temperature), written
# by make logic-fits from the model bench; the figure is the sum of their failures.
iverilog -g2012 -o "$out/wake_tb.vvp" -s lubtick_wake_tb \
    benches/lubtick_wake_tb.sv rtl/lubtick_model.sv rtl/lubtick_wake.sv
total=0
for corner in tt slow fast; do
    fit=benches/model/fits/$corner.plusargs
    if [ ! -f "$fit" ]; then
        echo "logic bench: no fit file $fit (make logic-fits writes it)" >&2
        exit 1
    fi
    mapfile -t args < <(grep -v '^#' "$fit")
    vvp -n "$out/wake_tb.vvp" "${args[@]}" > "$out/wake_tb_$corner.log"
    sed "s/^/$corner: /" "$out/wake_tb_$corner.log"
    count=$(sed -n 's/^wake bench failures: \([0-9][0-9]*\)$/\1/p' "$out/wake_tb_$corner.log")
    if [ -z "$count" ]; then
        echo "logic bench: the run at $corner ended without its failure count" >&2
        exit 1
    fi
    total=$((total + count))
done
echo "failures = $total"

# RESET TEST
iverilog -g2012 -o "$out/wake_reset_tb.vvp" -s lubtick_wake_reset_tb \
    benches/lubtick_wake_reset_tb.sv rtl/lubtick_wake.sv
vvp -n "$out/wake_reset_tb.vvp"
