#!/usr/bin/env bash
set -euo pipefail

export TRIM_REG_HOME="$(cd "$(dirname "$0")/.." && pwd)"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"

# run folder: the argument, else $SIGNOFF_DIR/orfs, else build/flow
work="${1:-${SIGNOFF_DIR:+$SIGNOFF_DIR/orfs}}"
work="$(realpath -m "${work:-$TRIM_REG_HOME/build/flow}")"

# TOOLS
test -n "${PDK_ROOT:-}" || { echo "flow: PDK_ROOT is not set" >&2; exit 1; }
drc_python="${PYTHON_EXE:-/opt/eda/bin/python3}"
"$drc_python" -c "import klayout.db" 2>/dev/null \
  || { echo "flow: $drc_python cannot import klayout.db (set PYTHON_EXE)" >&2; exit 1; }
test -f "$FLOW_HOME/Makefile" || { echo "flow: no OpenROAD-flow-scripts at $FLOW_HOME (set FLOW_HOME)" >&2; exit 1; }
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done

# STOCK FLOW
# Every run starts afresh, so a stale database is never timed.
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results,drc} "$work"/{flow,drc,sta}.log
make -C "$FLOW_HOME" DESIGN_CONFIG="$TRIM_REG_HOME/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  finish > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; echo "flow: the stock flow failed, see $work/flow.log" >&2; exit 1; }

results="$work/results/ihp-sg13g2/trim_reg/base"

# KIT DRC
# Density rules hold over the whole SoC after its fill, so they are left out. The runner exits
# non-zero on violations too, so its report is judged afterwards.
"$drc_python" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" --path="$results/6_final.gds" \
  --topcell=trim_reg --run_dir="$work/drc" --no_density --antenna --mp=1 --density_thr=1 \
  > "$work/drc.log" 2>&1 || true

# SIGN-OFF TIMING AND FIGURES
RESULTS="$results" PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2" \
  openroad -no_init -no_splash -exit "$TRIM_REG_HOME/flow/sta.tcl" > "$work/sta.log" 2>&1 \
  || { tail -n 40 "$work/sta.log" >&2; echo "flow: timing failed, see $work/sta.log" >&2; exit 1; }
cd "$TRIM_REG_HOME"
python3 -m tokdrive.flow "$work"
echo "flow: CPU time of this script, then of its children (user, system):" >&2
times >&2
