#!/usr/bin/env bash
# Usage: flow/run.sh [target...]; the stock flow into build/flow, on two cores
set -euo pipefail
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME must point at the stock flow}"
mkdir -p build/flow
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$PWD/build/flow" NUM_CORES=2 "$@"
