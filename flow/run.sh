#!/usr/bin/env bash
# Detector through the stock OpenROAD flow, timed at slow and fast: run.sh [WORK_FOLDER], default $SIGNOFF_DIR
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
if [ -z "$work" ]; then
  echo "flow/run.sh: give a work folder or set SIGNOFF_DIR" >&2
  exit 2
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)
python=${PYTHON:-$root/.venv/bin/python}
: "${FLOW_HOME:?FLOW_HOME is not set}"

# Yosys's abc can hang under a long TMPDIR.
export TMPDIR=/tmp

# A whole run every time, so that no step is taken from an earlier one.
cd "$work"
rm -rf logs objects reports results timing flow.log

flow() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

# a setting of the flow as ORFS resolves it
setting() {
  local value
  value=$(flow --no-print-directory -s "print-$1" | sed -n "s/^$1: //p")
  if [ -z "$value" ]; then
    echo "flow/run.sh: the flow has no $1" >&2
    exit 1
  fi
  echo "$value"
}

# ORFS prints lines that look like figures, so its output goes to a log.
if ! flow route > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow/run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# timing with the Liberty files that the flow repaired against, one corner a session
results=$(setting RESULTS_DIR)
rcx_rules=$(setting RCX_RULES)
mkdir -p "$work/timing"
for corner in slow fast; do
  liberty=$(setting "${corner^^}_LIB_FILES")
  if ! CORNER=$corner LIBERTY=$liberty TIMING_DIR="$work/timing" SDC="$root/flow/constraint.sdc" \
      ROUTED_ODB="$results/5_route.odb" RCX_RULES="$rcx_rules" \
      openroad -no_init -no_splash -exit -threads 1 "$root/flow/timing.tcl" \
      > "$work/timing/$corner.log" 2>&1; then
    tail -n 30 "$work/timing/$corner.log" >&2
    echo "flow/run.sh: timing at $corner failed" >&2
    exit 1
  fi
done

exec "$python" "$root/benches/flow.py" --run-cpu "$work"
