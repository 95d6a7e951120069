#!/bin/bash
# Encoder through the stock OpenROAD flow, then its timing and violations
#   flow/run.sh [FOLDER]   from the project's root; FOLDER defaults to build/flow
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${1:-build/flow}")
cores=${NUM_CORES:-2}
python=${PYTHON:-python3}
openroad=${OPENROAD_EXE:-openroad}

if [ ! -f "$root/flow/config.mk" ]; then
  echo "run flow/run.sh from the project's root" >&2
  exit 1
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 1
fi

# Each run starts empty, so no stage is taken from an older one.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

orfs() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" "$@" >> flow.log 2>&1 || { tail -n 40 flow.log >&2; exit 1; }
}

# synthesis to the filled layout, then the kit's KLayout DRC deck
orfs finish
orfs drc

# timing of the routed design at both corners
RESULTS=$work/results/ihp-sg13g2/pundel_encoder/base SDC=$root/flow/pundel_encoder.sdc \
  "$openroad" -exit -no_init -no_splash "$root/flow/report.tcl" > timing.rpt 2> timing.err ||
  { cat timing.err >&2; exit 1; }

cd "$root"
PYTHONPATH=$root "$python" -m pundel.flow "$work"
