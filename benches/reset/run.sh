#!/usr/bin/env bash
# Reset test of the detector in Icarus Verilog: run.sh [RUN_FOLDER], default $SIGNOFF_DIR
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=${1:-${SIGNOFF_DIR:-}}
if [ -z "$out" ]; then
  echo "run.sh: no run folder given and SIGNOFF_DIR is not set" >&2
  exit 2
fi
mkdir -p "$out"

for tool in iverilog vvp; do
  if ! command -v "$tool" > /dev/null; then
    echo "run.sh: $tool not found" >&2
    exit 2
  fi
done

iverilog -g2012 -o "$out/reset.vvp" "$here/reset_test.sv" "$root/rtl/skew_detector.sv" || {
  echo "run.sh: Icarus could not compile the reset test" >&2
  exit 2
}
vvp -n "$out/reset.vvp" > "$out/reset.log" 2>&1 || {
  cat "$out/reset.log"
  echo "run.sh: the reset test did not finish" >&2
  exit 2
}
cat "$out/reset.log"

# An unknown output is a figure for the specification to judge; a missing line is a failure to run.
for figure in unknown_outputs words_not_mid; do
  if ! grep -Eq "^$figure = [0-9]+$" "$out/reset.log"; then
    echo "run.sh: the reset test printed no $figure line" >&2
    exit 2
  fi
done

# CPU time of this script and every process it waited for, user and system
times > "$out/times.txt"
awk -v name=reset '{ for (i = 1; i <= NF; i++) { split($i, part, "m"); sum += part[1] * 60 + part[2] } }
  END { printf "# %s cpu %.2f min\n", name, sum / 60 }' "$out/times.txt"
