#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

# the work folder is the first argument, build/flow by default
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$(realpath -m "${1:-build/flow}")
rm -rf "$work"
mkdir -p "$work"
cp flow/config.mk flow/sequencer.sdc flow/make_tracks.tcl flow/fastroute.tcl rtl/sequencer.sv "$work"/

cores=$(nproc)
if [ "$cores" -gt 2 ]; then cores=2; fi

# yosys-abc writes its scratch files under TMPDIR
export TMPDIR=/tmp
if ! make -C "$work" -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
    DESIGN_CONFIG="$work/config.mk" WORK_HOME="$work" NUM_CORES="$cores" > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi
