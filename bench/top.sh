#!/usr/bin/env bash
# Two ngspice runs, because Icarus runs once in a session and the held common mode needs DC sweeps
# before the transient: first the window, operating point, step and open-loop gain with EN held high, then
# the transient from rest under krill_ctrl at that common mode.
set -euo pipefail
root=$(pwd)
cd "$SIGNOFF_DIR"

fail() {
    echo "top: $1"
    exit 1
}

figure() {
    sed -n "s/^$1 *= *\([-+0-9.eE]*\)$/\1/p" "$2" | tail -1
}

# run NAME WHAT: runs NAME.sp into NAME.log, which must end cleanly and hold no ngspice error.
run() {
    ngspice -b "$1.sp" > "$1.log" 2>&1 || fail "$2 failed ($1.log)"
    if grep -q '^Error' "$1.log"; then
        fail "ngspice errors in $2 ($1.log)"
    fi
}

deck() {
    echo "$1"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/spice/krill_bias.spice"
}

# WINDOW, OPERATING POINT AND OPEN-LOOP GAIN
{
    deck "Krill-Bias whole circuit with EN held high: window, operating point, open-loop gain"
    echo ".include $root/bench/top_window.inc"
    echo ".end"
} > window.sp
run window "the window run"
held_vcm=$(figure held_vcm window.log)
idd_op=$(figure idd_op_ua window.log)
[ -n "$held_vcm" ] && [ -n "$idd_op" ] || fail "no held common mode or operating point (window.log)"

# CONTROLLER
iverilog -g2012 -o krill_ctrl.vvp "$root/bench/logic/krill_ctrl_cosim.sv" "$root/rtl/krill_ctrl.sv" \
    > iverilog.log 2>&1 || fail "krill_ctrl does not compile in Icarus (iverilog.log)"

# FROM REST UNDER THE CONTROLLER
# d_cosim passes each output on 25 ns after the clock edge, longer than the largest time step (20 ns). A
# shorter delay lets an output fall inside a step that ngspice has already taken, and when the shortened
# step then fails, Icarus is left ahead of ngspice ("time reversal").
{
    deck "Krill-Bias whole circuit from rest under krill_ctrl"
    echo ".param held_vcm=$held_vcm idd_op_ua=$idd_op"
    echo ".model krill_ctrl_cosim d_cosim simulation=\"ivlng\" sim_args=[\"$PWD/krill_ctrl.vvp\"] delay=25n"
    echo ".include $root/bench/top_cosim.inc"
    echo ".end"
} > cosim.sp
run cosim "the run under the controller"

# FIGURES
for name in cm_margin_mv client_bw_mhz client_ugf_mhz client_ugf_pm_deg; do
    value=$(figure $name window.log)
    [ -n "$value" ] || fail "no $name (window.log)"
    echo "$name = $value"
done
for name in idd_ua idd_off_ua ready_us ready_error_pct trim_settle_us trim_ready_error_pct output_error_pct; do
    value=$(figure $name cosim.log)
    [ -n "$value" ] || fail "no $name (cosim.log)"
    echo "$name = $value"
done
