#!/usr/bin/env bash
# Run one RTL design through the stock ihp-sg13g2 OpenROAD flow and print its figures
set -euo pipefail

design=${1:-march}
root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
# under signoff the run folder, by hand build/flow
work=${SIGNOFF_DIR:-$root/build/flow}/$design

for need in "$root/rtl/$design.sv" "$root/flow/$design.sdc" "$flow_home/Makefile"; do
  [ -f "$need" ] || { echo "run.sh: missing $need" >&2; exit 1; }
done

# Flow
rm -rf "$work"
mkdir -p "$work"
cd "$work"
make -f "$flow_home/Makefile" \
  FLOW_HOME="$flow_home" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  DESIGN_NAME="$design" \
  FLOW_PROJECT="$root" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; echo "run.sh: flow failed" >&2; exit 1; }

# Figures
exec python3 "$root/flow/figures.py" "$work" "$design"
