#!/usr/bin/env bash
# Figures of the sequencer that make flow routed into build/flow
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh OUT" >&2
  exit 2
fi
root=$(dirname "$(cd "$(dirname "$0")" && pwd)")
flow="$root/build/flow"
design="sky130hd/vesal_sequencer/base"

if [ ! -f "$flow/sources.sha256" ]; then
  echo "no finished flow run in $flow; make flow routes the sequencer" >&2
  exit 1
fi
if ! (cd "$root" && sha256sum --check --quiet "$flow/sources.sha256") >&2; then
  echo "the flow run in $flow does not match the sources; make flow routes the sequencer again" >&2
  exit 1
fi

figures=$(python3 "$root/scripts/flow_figures.py" "$flow")

# the reports judged, kept beside the bench's log
mkdir -p "$1"
cp "$flow/reports/$design/5_route_drc.rpt" "$flow/reports/$design/6_corner_slack.rpt" \
  "$flow/logs/$design/5_2_route.json" "$flow/sources.sha256" "$1/"
echo "$figures"
