#!/usr/bin/env bash
# Builds the detector bench in Verilator and runs it: run.sh [--figures] [RUN_FOLDER]
set -euo pipefail

# With --figures the script exits 0 once the bench has printed its figure lines, failures or not,
# because signoff reads no figure from a command that exits non-zero and judges failures by its row.
figures_only=0
if [ "${1:-}" = "--figures" ]; then
  figures_only=1
  shift
fi

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=${1:-${SIGNOFF_DIR:-}}
if [ -z "$out" ]; then
  echo "run.sh: no run folder given and SIGNOFF_DIR is not set" >&2
  exit 2
fi
mkdir -p "$out"
out=$(cd "$out" && pwd)

if ! command -v verilator > /dev/null; then
  echo "run.sh: verilator not found" >&2
  exit 2
fi

# built in the run folder, never in the source tree
sources=(
  "$here/detector_schedule.sv"
  "$here/sign_source.sv"
  "$here/detector_reference.sv"
  "$root/rtl/skew_detector.sv"
  "$root/model/abbtrim_model.sv"
  "$here/model_lane.sv"
  "$here/detector_bench.sv"
)
verilator --binary --timing --timescale 1ns/1ps -Wno-fatal --top-module detector_bench \
  --Mdir "$out/obj" --build-jobs 2 \
  "${sources[@]}" > "$out/build.log" 2>&1 || {
  cat "$out/build.log" >&2
  echo "run.sh: the Verilator build failed" >&2
  exit 2
}

# the bench exits non-zero on any failure; the figure lines must be there in any case
status=0
"$out/obj/Vdetector_bench" "+params=$root/tests/cases/detector/model_45mhz.params" \
  > "$out/detector.log" 2>&1 || status=$?
cat "$out/detector.log"
for figure in failures checks cycles; do
  if ! grep -Eq "^$figure = [0-9]+$" "$out/detector.log"; then
    echo "run.sh: the bench printed no $figure line" >&2
    exit 2
  fi
done
if [ "$status" -ne 0 ] && grep -q "^failures = 0$" "$out/detector.log"; then
  echo "run.sh: the bench exited with $status and no failures" >&2
  exit 2
fi
# CPU time of this script and every process it waited for, user and system
times > "$out/times.txt"
awk -v name=detector '{ for (i = 1; i <= NF; i++) { split($i, part, "m"); sum += part[1] * 60 + part[2] } }
  END { printf "# %s cpu %.2f min\n", name, sum / 60 }' "$out/times.txt"
if [ "$figures_only" -eq 1 ]; then
  exit 0
fi
exit "$status"
