#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run_flow.sh  Prescaler logic through the stock OpenROAD flow
# ----------------------------------------------------------------------
#
# Usage: flow/run_flow.sh [WORK_DIR]   (default build/flow)

set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work_dir=$(mkdir -p "${1:-$flow_dir/../build/flow}" && cd "${1:-$flow_dir/../build/flow}" && pwd)

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

# One thread, so that the run's CPU time stays within its budget
exec make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$flow_dir/config.mk" \
  WORK_HOME="$work_dir" \
  NUM_CORES=1 \
  finish
