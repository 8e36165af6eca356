#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run.sh    Stock ORFS flow of annec_cal
# ----------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
reports=$work/reports/sky130hd/annec_cal/base
logs=$work/logs/sky130hd/annec_cal/base

# Tools
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run.sh: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
    exit 1
fi
for tool in openroad yosys klayout; do
    if ! command -v "$tool" >/dev/null; then
        echo "run.sh: $tool is missing" >&2
        exit 1
    fi
done

# Fresh run
# The flow runs from its own folder, because some of its steps write into
# the current directory. TMPDIR stays short, because abc in yosys can hang
# on a long one.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! (cd "$work" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
        NUM_CORES="${NUM_CORES:-2}" all drc > "$work/flow.log" 2>&1); then
    tail -n 30 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow wall time: $(( $(date +%s) - start )) s" >&2

# Figures
python3 "$root/tools/flow_figures.py" "$reports" "$logs"
