#!/usr/bin/env bash
set -e

root=$(cd "$(dirname "$0")/../.." && pwd)
build=${BUILD_DIR:-$root/build/logic}
iverilog=${IVERILOG:-iverilog}
vvp=${VVP:-vvp}
mkdir -p "$build"

# the d_cosim libraries are built against Icarus 13, and older releases miss SystemVerilog used here
if ! "$iverilog" -V 2>/dev/null | head -n 1 | grep -Eq 'version (1[3-9]|[2-9][0-9])\.'; then
    echo "run.sh: $iverilog is not Icarus Verilog 13 or later" >&2
    exit 1
fi

run_bench() {
    local top=$1 figure=$2
    "$iverilog" -g2012 -Wall -s "$top" -o "$build/$top.vvp" \
        "$root/rtl/lna_ctrl.sv" "$root/tests/logic/$top.sv"
    local status=0
    "$vvp" -n "$build/$top.vvp" > "$build/$top.log" || status=$?
    cat "$build/$top.log"
    if [ "$status" -ne 0 ]; then
        echo "run.sh: $top stopped with status $status" >&2
        exit 1
    fi
    if ! grep -Eq "^$figure = [0-9]+\$" "$build/$top.log"; then
        echo "run.sh: $top printed no '$figure' line" >&2
        exit 1
    fi
}

run_bench lna_ctrl_tb failures
run_bench lna_ctrl_reset_tb reset_unknown

# cpu seconds of every program this script waited for
awk -v ticks="$(getconf CLK_TCK)" '{printf "cpu_s = %.2f\n", ($16 + $17) / ticks}' /proc/$$/stat
