#!/usr/bin/env bash
# Stock ORFS flow of the loop logic into a work folder: run_flow.sh WORK_HOME [TARGET...]
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: $0 WORK_HOME [TARGET...]" >&2
  exit 2
fi
work=$(realpath -m "$1")
shift
here=$(cd "$(dirname "$0")" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"

# Threads for routing, capped by ATARIN_FLOW_CORES. nproc is read without
# OMP_NUM_THREADS, which signoff sets to 1 for the numeric libraries; the router's CPU time is
# the same on any number of threads.
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
if [ -n "${ATARIN_FLOW_CORES:-}" ] && [ "$ATARIN_FLOW_CORES" -lt "$cores" ]; then
  cores=$ATARIN_FLOW_CORES
fi

mkdir -p "$work"
export TMPDIR=/tmp
flow() {
  make -C "$FLOW_HOME" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" "$@"
}

# A whole flow places, builds the clock tree and routes globally on one thread, and routes in
# detail on the rest. Placement took 160 CPU-s and 100 s on 4 threads in CI, against 50 CPU-s and
# 50 s on one. Global routing on one thread took 230 CPU-s against 350 on four, in twice the wall
# time, and the detailed router's CPU is the same on 1 to 8 threads.
# Targets named on the command line, such as the placed flow's cts, run on one thread.
if [ $# -eq 0 ]; then
  flow NUM_CORES=1 cts
  flow NUM_CORES=1 grt
  flow NUM_CORES="$cores"
else
  flow NUM_CORES=1 "$@"
fi
