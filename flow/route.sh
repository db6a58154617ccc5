#!/usr/bin/env bash
# vesal_sequencer through OpenROAD-flow-scripts to its routed GDS, in WORK
set -euo pipefail

if [ $# -lt 2 ]; then
  echo "usage: flow/route.sh WORK SOURCE..." >&2
  exit 2
fi
here=$(cd "$(dirname "$0")" && pwd -P)
root=$(dirname "$here")
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
work=$(realpath -m "$1")
shift
case "$work/" in
  "$root/build/"?*) ;;
  "$root/"* | "$(realpath -m "$FLOW_HOME")/"*)
    echo "WORK must be a folder of its own under build/, or outside the project and the flow" >&2
    exit 2 ;;
esac
mkdir -p "$work"

# The flow runs in WORK, because it writes a few files into its current folder,
# and KLayout keeps its settings there instead of in the home folder. It gets a
# clean environment, because MAKEFLAGS would hand it our command-line variables
# (CORNER among them). The old stamp goes first, so that a run that stops half
# way is never taken for a finished one.
cd "$work"
export KLAYOUT_HOME="$work/klayout"
unset MAKEFLAGS MAKELEVEL MFLAGS
rm -rf logs objects reports results klayout flow.log sources.sha256 vesal_sequencer.gds
if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
    DESIGN_CONFIG="$here/config.mk" finish > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "the flow failed; its log is $work/flow.log" >&2
  exit 1
fi

results="results/sky130hd/vesal_sequencer/base"
for product in 6_final.gds 6_final.def 6_final.odb 6_final_cells.v; do
  if [ ! -s "$results/$product" ]; then
    echo "the flow ended without $results/$product; its log is $work/flow.log" >&2
    exit 1
  fi
done

# the block's GDS for the macro, its pins drawn on their metal
python3 "$here/pin_metal.py" "$results/6_final.gds" vesal_sequencer.gds
python3 "$root/scripts/flow_figures.py" "$work"

# sources of this run, as make lists them, checked by the flow bench
(cd "$root" && sha256sum "$@") > sources.sha256.partial
mv sources.sha256.partial sources.sha256
