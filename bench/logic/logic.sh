#!/usr/bin/env bash
# Runs the controller's bench around the model in Verilator and its reset test in Icarus.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/logic
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# figure NAME LOG: prints the one line NAME = N that LOG must hold.
figure() {
    local lines
    lines=$(grep -E "^$1 = [0-9]+$" "$2" || true)
    [ "$(printf '%s' "$lines" | grep -c .)" = 1 ] || { echo "logic: no single $1 line in $2"; exit 1; }
    echo "$lines"
}

# SEQUENCE BENCH
verilator --binary --timing --no-sched-zero-delay --timescale 1ns/1ps --top-module logic_tb -Mdir verilator -j 2 \
    -I"$root/model" \
    "$root/bench/logic/logic_tb.sv" "$root/rtl/krill_ctrl.sv" "$root/model/krill_bias.sv" \
    > verilator_build.log 2>&1 || { cat verilator_build.log; echo "logic: the Verilator build failed"; exit 1; }
verilator/Vlogic_tb > logic_tb.log 2>&1 || { cat logic_tb.log; echo "logic: the bench stopped"; exit 1; }
grep '^FAIL' logic_tb.log || true
figure failures logic_tb.log

# RESET TEST
iverilog -g2012 -o reset.vvp "$root/bench/logic/logic_reset_tb.sv" "$root/rtl/krill_ctrl.sv" \
    > iverilog.log 2>&1 || { cat iverilog.log; echo "logic: the Icarus build failed"; exit 1; }
vvp -n reset.vvp > reset.log 2>&1 || { cat reset.log; echo "logic: the reset test stopped"; exit 1; }
grep '^UNKNOWN' reset.log || true
figure reset_unknowns reset.log
