#!/usr/bin/env bash
# A missing tool, a compile error or a crash stops the script with a non-zero status, and only a
# bench that runs to its end prints its figure.
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

# SELF-CHECKING BENCH
iverilog -g2012 -o "$out/wake_tb.vvp" -s lubtick_wake_tb \
    benches/lubtick_wake_tb.sv benches/lubtick_standin.sv rtl/lubtick_wake.sv
vvp -n "$out/wake_tb.vvp"

# RESET TEST
iverilog -g2012 -o "$out/wake_reset_tb.vvp" -s lubtick_wake_reset_tb \
    benches/lubtick_wake_reset_tb.sv rtl/lubtick_wake.sv
vvp -n "$out/wake_reset_tb.vvp"
