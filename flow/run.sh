#!/usr/bin/env bash
# vesal_sequencer through OpenROAD-flow-scripts into WORK, then its figures
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh WORK" >&2
  exit 2
fi
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
work=$(realpath -m "$1")
case "$work/" in
  "$root/" | "$(realpath -m "$FLOW_HOME")"/*)
    echo "WORK must be a folder of its own, outside the flow and the project's sources" >&2
    exit 2 ;;
esac
mkdir -p "$work"

# The flow runs in WORK, because it writes a few files into its current folder,
# and KLayout keeps its settings there instead of in the home folder.
cd "$work"
export KLAYOUT_HOME="$work/klayout"
unset MAKEFLAGS MAKELEVEL MFLAGS
rm -rf logs objects reports results klayout flow.log
if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
    DESIGN_CONFIG="$here/config.mk" finish > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "the flow failed; its log is $work/flow.log" >&2
  exit 1
fi

python3 "$root/scripts/flow_figures.py" "$work"
