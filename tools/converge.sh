#!/usr/bin/env bash
# Runs one bench at tt with half its reltol and half its time step, beside a normal run.
# Usage: tools/converge.sh BENCH   (trim, hd3, skew or frontend)
set -euo pipefail
bench=$1
out=build/converge
mkdir -p "$out"

if [ "$bench" = frontend ]; then
  signoff sim signoff/abbtrim.toml frontend --corner tt --out "$out/frontend_normal"
  ABBTRIM_FINE=1 signoff sim signoff/abbtrim.toml frontend --corner tt --out "$out/frontend_fine"
  exit 0
fi

# The deck's own option line holds its reltol; the fine copy halves it and the step.
deck=benches/$bench.sp
reltol=$(sed -n 's/^\.option .*reltol=\([0-9.eE+-]*\).*/\1/p' "$deck")
if [ -z "$reltol" ]; then
  echo "converge: $deck sets no reltol on its .option line" >&2
  exit 1
fi
half=$(python3 -c "print(f'{$reltol / 2:g}')")
sed -e "s/^\(\.option .*\)reltol=$reltol/\1reltol=$half/" -e 's/^tran 100p /tran 50p /' \
  "$deck" > "$out/$bench.sp"
grep -q "reltol=$half" "$out/$bench.sp"
grep -q '^tran 50p ' "$out/$bench.sp"
sed -e "s|^deck = \"$deck\"|deck = \"$out/$bench.sp\"|" signoff/abbtrim.toml > signoff/dev_converge.toml
grep -q "deck = \"$out/$bench.sp\"" signoff/dev_converge.toml

at=()
samples=(--samples 0)
if [ "$bench" = skew ]; then samples=(--samples 3); else at=(--at temp=27); fi
signoff sim signoff/abbtrim.toml "$bench" --corner tt "${samples[@]}" "${at[@]}" --out "$out/${bench}_normal"
signoff sim signoff/dev_converge.toml "$bench" --corner tt "${samples[@]}" "${at[@]}" --out "$out/${bench}_fine"
rm -f signoff/dev_converge.toml
