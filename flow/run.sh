#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
cores=${NUM_CORES:-2}
python=${PYTHON:-/usr/bin/python3}
rules=$PDK_ROOT/sky130A/libs.tech/openlane

for tool in make openroad yosys klayout "$python"; do
    command -v "$tool" >/dev/null || { echo "run.sh: $tool not found" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "run.sh: no Makefile in FLOW_HOME ($FLOW_HOME)" >&2; exit 1; }

# clean start
rm -rf "$work"
mkdir -p "$work/signoff"

# yosys-abc hangs where TMPDIR is long
flow() {
    TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="$cores" "$@"
}

# corner libraries of the config
library() {
    local file
    file=$(flow -s "print-$1" | sed -n "s/^$1: //p")
    [ -f "$file" ] || { echo "run.sh: $1 of the config is no file: '$file'" >&2; exit 1; }
    echo "$file"
}
slow_lib=$(library SLOW_LIB_FILES)
fast_lib=$(library FAST_LIB_FILES)

# stock flow
if ! flow > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

results=$work/results/sky130hd/lna_ctrl/base
reports=$work/reports/sky130hd/lna_ctrl/base
logs=$work/logs/sky130hd/lna_ctrl/base

# one openroad run for the layout and one for each corner
check() {
    local name=$1
    shift
    if ! env FLOW_RESULTS="$results" FLOW_REPORTS="$work/signoff/$name" FLOW_SDC="$root/flow/lna_ctrl.sdc" "$@" \
            openroad -exit -no_init -no_splash "$root/flow/report.tcl" > "$work/signoff/$name.log" 2>&1; then
        tail -n 20 "$work/signoff/$name.log" >&2
        echo "run.sh: the $name check failed" >&2
        exit 1
    fi
}
mkdir -p "$work/signoff/layout" "$work/signoff/slow" "$work/signoff/fast"
check layout FLOW_CHECK=layout
check slow FLOW_CHECK=timing FLOW_LIB="$slow_lib" \
    FLOW_RULES="$rules/rules.openrcx.sky130A.max.calibre"
check fast FLOW_CHECK=timing FLOW_LIB="$fast_lib" \
    FLOW_RULES="$rules/rules.openrcx.sky130A.min.calibre"

"$python" "$root/flow/figures.py" "$reports/5_route_drc.rpt" "$logs/5_2_route.log" \
    "$work/signoff/layout.log" "$work/signoff/slow.log" "$work/signoff/fast.log"

# cpu seconds of every program this script waited for
awk -v ticks="$(getconf CLK_TCK)" '{printf "cpu_s = %.2f\n", ($16 + $17) / ticks}' /proc/$$/stat
