#!/usr/bin/env bash
# Sequencer checks around the core model: the self-checking bench and the reset test
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/logic}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
mkdir -p "$run"
cd "$root"

iverilog -g2012 -o "$run/logic.vvp" -c rtl/sarzo_seq.f model/sarzo_model.sv benches/logic_tb.sv
vvp -n "$run/logic.vvp" > "$run/logic.log" 2>&1 || { tail -20 "$run/logic.log" >&2; exit 1; }
grep '^FAIL ' "$run/logic.log" >&2 || true

iverilog -g2012 -o "$run/reset.vvp" -c rtl/sarzo_seq.f tests/rtl/seq_reset_tb.sv
# the reset test exits non-zero on an unknown output, which the figure then shows
vvp -n "$run/reset.vvp" > "$run/reset.log" 2>&1 || true
grep '^unknown after reset' "$run/reset.log" >&2 || true

failures=$(grep -E '^failures = [0-9]+$' "$run/logic.log" || true)
checks=$(grep -E '^checks = [0-9]+$' "$run/logic.log" || true)
unknowns=$(grep -E '^reset_unknowns = [0-9]+$' "$run/reset.log" || true)
if [ -z "$failures" ] || [ -z "$checks" ] || [ -z "$unknowns" ]; then
  echo "logic: a summary line is missing, see $run" >&2
  exit 1
fi
echo "$checks"
echo "$failures"
echo "$unknowns"
