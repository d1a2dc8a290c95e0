#!/usr/bin/env bash
# rx_logic through the stock OpenROAD flow, into build/flow or the folder given
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-$root/build/flow}"

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "run.sh: FLOW_HOME does not point at OpenROAD-flow-scripts" >&2
  exit 2
fi
for tool in yosys openroad klayout; do
  command -v "$tool" > /dev/null || { echo "run.sh: $tool is not on the PATH" >&2; exit 2; }
done

# Start from nothing, because make would take an earlier run's results as this one's.
mkdir -p "$work"
work="$(cd "$work" && pwd)"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
