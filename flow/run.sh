#!/bin/bash
set -euo pipefail

if [ $# -lt 1 ]; then
    echo "usage: flow/run.sh WORK_FOLDER [TARGET...]" >&2
    exit 2
fi
work=$(mkdir -p "$1" && cd "$1" && pwd)
shift
project=$(cd "$(dirname "$0")/.." && pwd)

# make runs inside the work folder, so nothing lands in the installed flow
make -C "$work" -f "$FLOW_HOME/Makefile" \
    FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$project/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=1 \
    "${@:-finish}"
