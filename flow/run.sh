#!/bin/bash
# Stock OpenROAD flow for trim_search, run into the folder given
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh RUN_FOLDER" >&2
  exit 2
fi

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
out=$(realpath -m "$1")

# The flow also writes into its working folder, so keep it out of the sources and the installation. The
# project's build folder is ignored by git, and sign-off runs its benches there.
case "$out/" in
  "$root"/build/*) ;;
  "$root"/*|"$flow_home"/*)
    echo "flow/run.sh: $out lies inside $root or $flow_home" >&2
    exit 2 ;;
esac

mkdir -p "$out"
cd "$out"
exec make -f "$flow_home/Makefile" \
  DESIGN_CONFIG="$here/config.mk" \
  FLOW_HOME="$flow_home" \
  WORK_HOME="$out" \
  FLOW_VARIANT=base \
  NUM_CORES=1 \
  finish
