#!/usr/bin/env bash
# Runs each bench at tt with half the reltol and half the time step, beside a normal run.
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

sed 's/^tran 100p /tran 50p /' "benches/$bench.sp" > "$out/$bench.sp"
sed -e "s|^deck = \"benches/$bench.sp\"|deck = \"$out/$bench.sp\"|" \
    -e 's|^options = "reltol=1e-5"|options = "reltol=5e-6"|' \
    -e 's|^include = "signoff/|include = "signoff/|' signoff/abbtrim.toml > signoff/dev_converge.toml
grep -q "deck = \"$out/$bench.sp\"" signoff/dev_converge.toml
grep -q 'options = "reltol=5e-6"' signoff/dev_converge.toml
at=()
if [ "$bench" != skew ]; then at=(--at temp=27); fi
signoff sim signoff/abbtrim.toml "$bench" --corner tt --samples 0 "${at[@]}" --out "$out/${bench}_normal"
signoff sim signoff/dev_converge.toml "$bench" --corner tt --samples 0 "${at[@]}" --out "$out/${bench}_fine"
rm -f signoff/dev_converge.toml
