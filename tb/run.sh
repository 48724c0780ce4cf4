#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$out"

command -v iverilog >/dev/null || { echo "missing tool: iverilog" >&2; exit 1; }

# figure NAME from LOG: the last "NAME = integer" line, or failure
figure() {
  local value
  value=$(awk -v name="$1" '$1 == name && $2 == "=" && $3 ~ /^[0-9]+$/ && NF == 3 { v = $3 } END { print v }' "$2")
  [ -n "$value" ] || { echo "no $1 in $2" >&2; return 1; }
  echo "$value"
}

status=0
for bench in musaro_ctrl_tb musaro_ctrl_reset_tb; do
  if ! iverilog -g2012 -Wall -o "$out/$bench.vvp" -s "$bench" \
      "$root/rtl/musaro_ctrl.sv" "$root/tb/$bench.sv" >"$out/$bench.compile.log" 2>&1; then
    cat "$out/$bench.compile.log" >&2
    echo "$bench: compile failed" >&2
    status=1
    continue
  fi
  if ! (cd "$out" && vvp -n "$bench.vvp") >"$out/$bench.log" 2>&1; then
    tail -n 20 "$out/$bench.log" >&2
    echo "$bench: run failed" >&2
    status=1
  fi
done
[ "$status" -eq 0 ] || exit 1

failures=$(figure failures "$out/musaro_ctrl_tb.log")
unknown=$(figure unknown_outputs "$out/musaro_ctrl_reset_tb.log")
echo "failures = $failures"
echo "unknown_outputs = $unknown"
