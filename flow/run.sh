#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
cd "$root"

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "FLOW_HOME is not set to OpenROAD-flow-scripts" >&2; exit 1; }
for tool in openroad yosys; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

work="$root/build/flow"
design=sky130hd/musaro_ctrl/base
rm -rf "$work"
mkdir -p "$work"

# stock flow, two threads
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi
echo "flow run time: $(( $(date +%s) - start )) s"

"$root/flow/figures.sh" "$work/reports/$design"
