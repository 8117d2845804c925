#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

work="${1:-${SIGNOFF_DIR:-build/flow}}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"
config="$(pwd)/flow/config.mk"

for tool in make openroad yosys klayout; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool: $tool" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: no OpenROAD flow at FLOW_HOME='${FLOW_HOME:-}'" >&2; exit 1; }

# a fresh run each time, because make would keep results made under an older config.mk
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# make runs in the work folder, so nothing is written beside the sources or the flow
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" \
    NUM_CORES=2 OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
    finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

python3 -m measure.flow "$work"
