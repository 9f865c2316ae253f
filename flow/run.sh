#!/bin/sh
# usage: flow/run.sh WORK_FOLDER [make arguments]
set -e

if [ $# -lt 1 ]; then
  echo "usage: $0 WORK_FOLDER [make arguments]" >&2
  exit 2
fi
if [ -z "$FLOW_HOME" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold the OpenROAD flow" >&2
  exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
work=$1
shift
mkdir -p "$work"
work=$(cd "$work" && pwd)

# abc hangs where TERM is unset and TMPDIR is long
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

flow() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-4}" "$@"
}

# The block is hardened in a make run of its own. Its views must exist before the top's make run reads
# its prerequisites, because the stock rule names a typical view that a block timed at corners never writes.
flow build_macros
flow "$@"
