#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
[ $# -gt 0 ] && shift
[ $# -gt 0 ] || set -- finish

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "run.sh: FLOW_HOME does not hold the ORFS Makefile" >&2
  exit 1
fi

mkdir -p "$work"
work=$(cd "$work" && pwd)

# Make starts in the work folder, so files that a tool drops in its
# current folder stay out of FLOW_HOME
cd "$work"
exec make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  "$@"
