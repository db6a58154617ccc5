"""Known-answer tests of the flow's figures and the gate-level SPICE writer."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402
import gatelevel_spice  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def work_folder(tmp_path, drc="flow_drc_clean.rpt", route="flow_route_clean.json",
                slack="flow_slack_known.rpt"):
    """A flow work folder with the three reports that the figures come from."""
    reports = tmp_path / "reports" / flow_figures.DESIGN
    logs = tmp_path / "logs" / flow_figures.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, target in ((drc, reports / "5_route_drc.rpt"), (route, logs / "5_2_route.json"),
                         (slack, reports / "6_corner_slack.rpt")):
        if name:
            shutil.copy(CASES / name, target)
    return tmp_path


def run_figures(work):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_figures.py"), str(work)],
                          capture_output=True, text=True, timeout=60, check=False)


# worst slack

def test_known_slacks():
    slacks = flow_figures.worst_slacks(flow_figures.parse_corner_slack(case("flow_slack_known.rpt")))
    assert slacks["setup"] == pytest.approx(26.71)
    assert slacks["hold"] == pytest.approx(0.21)


@pytest.mark.parametrize("name", ["flow_slack_slow_worst.rpt", "flow_slack_fast_worst.rpt"])
def test_worst_corner_in_either_order(name):
    slacks = flow_figures.worst_slacks(flow_figures.parse_corner_slack(case(name)))
    assert slacks["setup"] == pytest.approx(12.5)
    assert slacks["hold"] == pytest.approx(0.4)


def test_negative_slack_keeps_its_sign():
    slacks = flow_figures.worst_slacks(flow_figures.parse_corner_slack(case("flow_slack_negative.rpt")))
    assert slacks["setup"] == pytest.approx(-1.25)
    assert slacks["hold"] == pytest.approx(-0.08)


@pytest.mark.parametrize("name", ["flow_slack_garbled.rpt", "flow_slack_one_corner.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.parse_corner_slack(case(name))


# violations

def test_drc_entries_are_counted():
    assert flow_figures.count_drc(case("flow_drc_two.rpt")) == 2
    assert flow_figures.count_drc(case("flow_drc_clean.rpt")) == 0


def test_route_counts():
    assert flow_figures.route_counts(case("flow_route_clean.json")) == (0, 0)
    assert flow_figures.route_counts(case("flow_route_dirty.json")) == (2, 1)


@pytest.mark.parametrize("name", ["flow_route_no_antenna.json", "flow_route_truncated.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.route_counts(case(name))


# whole script

def test_clean_run_prints_its_figures(tmp_path):
    result = run_figures(work_folder(tmp_path))
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "violations = 0", "setup_slack_ns = 26.710", "hold_slack_ns = 0.210"]


def test_violations_add_drc_and_antenna(tmp_path):
    result = run_figures(work_folder(tmp_path, drc="flow_drc_two.rpt", route="flow_route_dirty.json"))
    assert result.returncode == 0
    assert "violations = 3" in result.stdout.splitlines()


@pytest.mark.parametrize("missing", ["drc", "route", "slack"])
def test_missing_report_fails_with_no_figure(tmp_path, missing):
    result = run_figures(work_folder(tmp_path, **{missing: None}))
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "cannot read" in result.stderr


def test_garbled_report_fails_with_no_figure(tmp_path):
    result = run_figures(work_folder(tmp_path, slack="flow_slack_garbled.rpt"))
    assert result.returncode != 0
    assert result.stdout == ""


# gate-level SPICE

def convert(netlist, output):
    return subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "gatelevel_spice.py"), str(CASES / netlist),
         str(CASES / "flow_gatelevel_kit.spice"), "toggle", str(output)],
        capture_output=True, text=True, timeout=60, check=False)


def test_gatelevel_ports_follow_the_kit(tmp_path):
    output = tmp_path / "toggle.spice"
    assert convert("flow_gatelevel.json", output).returncode == 0
    lines = [line for line in output.read_text().splitlines() if not line.startswith("*")]
    assert lines == [
        ".subckt toggle VDD VSS clk rst_n q",
        "X1 q VSS VSS VDD VDD n0 sky130_fd_sc_hd__inv_1",
        "X2 clk n0 rst_n VSS VSS VDD VDD q sky130_fd_sc_hd__dfrtp_1",
        "X3 VSS VSS VDD VDD bit6 unconnected_3_LO sky130_fd_sc_hd__conb_1",
        ".ends toggle",
    ]


@pytest.mark.parametrize("netlist", ["flow_gatelevel_open_input.json",
                                     "flow_gatelevel_unknown_cell.json", "flow_missing.json"])
def test_gatelevel_bad_netlist_fails_and_keeps_the_old_file(tmp_path, netlist):
    output = tmp_path / "toggle.spice"
    output.write_text("old\n")
    result = convert(netlist, output)
    assert result.returncode != 0
    assert output.read_text() == "old\n"
