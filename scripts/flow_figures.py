"""Routing violations and worst slacks of a finished OpenROAD flow run."""

import json
import re
import sys
from pathlib import Path

DESIGN = "sky130hd/vesal_sequencer/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def parse_corner_slack(text):
    """Slack of each path group under 'corner NAME CHECK' headers, as {(corner, check): [slacks]}."""
    sections = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or set(line.strip()) == {"-"}:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[2] not in CHECKS:
                raise ReportError(f"line {number}: unknown section header {line.strip()!r}")
            current = (words[1], words[2])
            if current in sections:
                raise ReportError(f"line {number}: section {' '.join(current)} appears twice")
            sections[current] = []
        elif words == ["Group", "Slack"]:
            continue
        elif current is None:
            raise ReportError(f"line {number}: text before the first section")
        elif len(words) >= 2 and re.fullmatch(NUMBER, words[-1]):
            sections[current].append(float(words[-1]))
        else:
            raise ReportError(f"line {number}: cannot read {line.strip()!r}")

    for corner in CORNERS:
        for check in CHECKS:
            if not sections.get((corner, check)):
                raise ReportError(f"no {check} slack for corner {corner}")
    return sections


def worst_slacks(sections):
    return {check: min(min(sections[(corner, check)]) for corner in CORNERS) for check in CHECKS}


def count_drc(text):
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def route_counts(text):
    """DRC errors and antenna-violating nets from the detailed route's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or value < 0:
            raise ReportError(f"route metrics lack a count {key}")
        counts[key] = value
    return counts["detailedroute__route__drc_errors"], counts["detailedroute__antenna__violating__nets"]


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def figures(work):
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    drc_listed = count_drc(read(reports / "5_route_drc.rpt"))
    drc_errors, antenna_nets = route_counts(read(logs / "5_2_route.json"))
    slacks = worst_slacks(parse_corner_slack(read(reports / "6_corner_slack.rpt")))
    return {
        "violations": max(drc_listed, drc_errors) + antenna_nets,
        "setup_slack_ns": slacks["setup"],
        "hold_slack_ns": slacks["hold"],
    }


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py WORK", file=sys.stderr)
        return 2
    try:
        values = figures(Path(argv[1]))
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"violations = {values['violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
