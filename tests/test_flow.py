"""Known-answer tests of the flow's figures, its bench, its GDS and the gate-level SPICE writer."""

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "flow"))

import flow_figures  # noqa: E402
import gatelevel_spice  # noqa: E402
import pin_metal  # noqa: E402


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


# flow bench

def project_copy(tmp_path):
    """The bench script, the figures script and a finished flow run, in a project of their own."""
    root = tmp_path / "project"
    (root / "flow").mkdir(parents=True)
    (root / "scripts").mkdir()
    (root / "rtl").mkdir()
    shutil.copy(ROOT / "flow" / "run.sh", root / "flow" / "run.sh")
    shutil.copy(ROOT / "scripts" / "flow_figures.py", root / "scripts" / "flow_figures.py")
    (root / "rtl" / "vesal_sequencer.sv").write_text("module vesal_sequencer; endmodule\n")
    work_folder(root / "build" / "flow")
    stamp = subprocess.run(["sha256sum", "rtl/vesal_sequencer.sv"], cwd=root, capture_output=True,
                           text=True, check=True).stdout
    (root / "build" / "flow" / "sources.sha256").write_text(stamp)
    return root


def run_bench(root, out):
    return subprocess.run(["bash", str(root / "flow" / "run.sh"), str(out)], cwd=root,
                          capture_output=True, text=True, timeout=60, check=False)


def test_bench_reads_the_finished_run(tmp_path):
    root = project_copy(tmp_path)
    result = run_bench(root, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "violations = 0", "setup_slack_ns = 26.710", "hold_slack_ns = 0.210"]
    assert (tmp_path / "out" / "6_corner_slack.rpt").read_text() == case("flow_slack_known.rpt")


def test_bench_without_a_run_fails(tmp_path):
    root = project_copy(tmp_path)
    (root / "build" / "flow" / "sources.sha256").unlink()
    result = run_bench(root, tmp_path / "out")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "make flow" in result.stderr


def test_bench_with_changed_sources_fails(tmp_path):
    root = project_copy(tmp_path)
    (root / "rtl" / "vesal_sequencer.sv").write_text("module vesal_sequencer(input clk); endmodule\n")
    result = run_bench(root, tmp_path / "out")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "does not match" in result.stderr


def test_bench_with_a_missing_report_fails(tmp_path):
    root = project_copy(tmp_path)
    (root / "build" / "flow" / "reports" / flow_figures.DESIGN / "6_corner_slack.rpt").unlink()
    result = run_bench(root, tmp_path / "out")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


# pins drawn on their metal

def um(value):
    return round(value * 1000)


def block(tmp_path, pins=True, label_at=(0.28, 0.5), tops=1):
    """A top cell with a met2 wire, a met2 pin and its label, and a met4 strap pin."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    top.shapes(layout.layer(69, 20)).insert(db.Box(um(0.21), um(0.27), um(1.0), um(0.41)))
    if pins:
        top.shapes(layout.layer(69, 16)).insert(db.Box(um(0.14), 0, um(0.42), um(1.0)))
        top.shapes(layout.layer(71, 16)).insert(db.Box(um(2.0), 0, um(3.6), um(10.0)))
    top.shapes(layout.layer(69, 5)).insert(db.Text("rst_n", um(label_at[0]), um(label_at[1])))
    for number in range(1, tops):
        layout.create_cell(f"stray{number}")
    path = tmp_path / "block.gds"
    layout.write(str(path))
    return path


def draw_pins(source, target):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "pin_metal.py"), str(source), str(target)],
                          capture_output=True, text=True, timeout=60, check=False)


def area(layout, layer, datatype):
    index = layout.find_layer(layer, datatype)
    region = db.Region(layout.top_cell().shapes(index))
    region.merge()
    return region.area() * layout.dbu ** 2


def test_pins_are_drawn_on_their_metal(tmp_path):
    target = tmp_path / "out.gds"
    result = draw_pins(block(tmp_path), target)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(target))
    # met2: the 0.79 x 0.14 wire joined by the 0.28 x 1.0 pin, which overlaps it by 0.21 x 0.14
    assert area(layout, 69, 20) == pytest.approx(0.79 * 0.14 + 0.28 * 1.0 - 0.21 * 0.14)
    assert area(layout, 71, 20) == pytest.approx(1.6 * 10.0)
    assert area(layout, 69, 16) == pytest.approx(0.28 * 1.0)


def test_pin_count():
    layout = db.Layout()
    top = layout.create_cell("block")
    for x in (0, 1000, 2000):
        top.shapes(layout.layer(69, 16)).insert(db.Box(x, 0, x + 280, 1000))
    assert pin_metal.add_pin_metal(layout) == 3


@pytest.mark.parametrize("options", [{"label_at": (5.0, 5.0)}, {"pins": False}, {"tops": 2}])
def test_bad_layout_fails_and_keeps_the_old_file(tmp_path, options):
    target = tmp_path / "out.gds"
    target.write_text("old\n")
    result = draw_pins(block(tmp_path, **options), target)
    assert result.returncode != 0
    assert "pin_metal:" in result.stderr
    assert target.read_text() == "old\n"


@pytest.mark.parametrize("source", [CASES / "flow_missing.gds", CASES / "flow_gatelevel_kit.spice"])
def test_missing_or_garbled_gds_fails(tmp_path, source):
    target = tmp_path / "out.gds"
    target.write_text("old\n")
    result = draw_pins(source, target)
    assert result.returncode != 0
    assert target.read_text() == "old\n"


# gate-level SPICE

def convert(netlist, output, kit="flow_gatelevel_kit.spice", ports=None):
    command = [sys.executable, str(ROOT / "scripts" / "gatelevel_spice.py"), str(CASES / netlist),
               str(CASES / kit), "toggle", str(output)]
    if ports is not None:
        command += ["--ports", ports]
    return subprocess.run(command, capture_output=True, text=True, timeout=60, check=False)


def body(output):
    return [line for line in output.read_text().splitlines() if not line.startswith("*")]


def test_gatelevel_ports_follow_the_kit(tmp_path):
    output = tmp_path / "toggle.spice"
    assert convert("flow_gatelevel.json", output).returncode == 0
    assert body(output) == [
        ".subckt toggle VDD VSS clk rst_n q",
        "X1 q VSS VSS VDD VDD n0 sky130_fd_sc_hd__inv_1",
        "X2 clk n0 rst_n VSS VSS VDD VDD q sky130_fd_sc_hd__dfrtp_1",
        "X3 VSS VSS VDD VDD bit6 unconnected_3_LO sky130_fd_sc_hd__conb_1",
        ".ends toggle",
    ]


def test_routed_netlist_keeps_decaps_and_drops_empty_cells(tmp_path):
    output = tmp_path / "toggle.spice"
    result = convert("flow_gatelevel_routed.json", output, ports="clk rst_n q")
    assert result.returncode == 0, result.stderr
    assert body(output) == [
        ".subckt toggle VDD VSS clk rst_n q",
        "X1 q VSS VSS VDD VDD n0 sky130_fd_sc_hd__inv_1",
        "X2 clknet_0_clk count_0 rst_n VSS VSS VDD VDD q sky130_fd_sc_hd__dfrtp_1",
        "X3 clk VSS VSS VDD VDD clknet_0_clk sky130_fd_sc_hd__clkbuf_1",
        "X4 clknet_0_clk VSS VSS VDD VDD unconnected_4_X sky130_fd_sc_hd__clkbuf_1",
        "X5 n0 VSS VSS VDD VDD count_0 sky130_fd_sc_hd__clkbuf_1",
        "X6 VSS VSS VDD VDD sky130_fd_sc_hd__decap_3",
        ".ends toggle",
    ]


@pytest.mark.parametrize("ports, line", [
    (None, ".subckt toggle VDD VSS q clk rst_n"),
    ("rst_n q clk", ".subckt toggle VDD VSS rst_n q clk"),
])
def test_port_order(tmp_path, ports, line):
    output = tmp_path / "toggle.spice"
    assert convert("flow_gatelevel_routed.json", output, ports=ports).returncode == 0
    assert body(output)[0] == line


def test_kit_cells_count_their_elements():
    cells = gatelevel_spice.kit_cells(case("flow_gatelevel_kit.spice"))
    assert cells["sky130_fd_sc_hd__dfrtp_1"] == {
        "ports": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"], "elements": 1}
    assert cells["sky130_fd_sc_hd__clkbuf_1"]["elements"] == 2
    assert cells["sky130_fd_sc_hd__fill_1"]["elements"] == 0
    assert cells["sky130_fd_sc_hd__tapvpwrvgnd_1"] == {"ports": ["VGND", "VPWR"], "elements": 0}


@pytest.mark.parametrize("netlist, kit, ports", [
    ("flow_gatelevel_open_input.json", "flow_gatelevel_kit.spice", None),
    ("flow_gatelevel_unknown_cell.json", "flow_gatelevel_kit.spice", None),
    ("flow_missing.json", "flow_gatelevel_kit.spice", None),
    ("flow_gatelevel_tap_connected.json", "flow_gatelevel_kit.spice", None),
    ("flow_gatelevel_routed.json", "flow_gatelevel_kit_unended.spice", None),
    ("flow_gatelevel_routed.json", "flow_missing.spice", None),
    ("flow_gatelevel_routed.json", "flow_gatelevel_kit.spice", "clk q"),
    ("flow_gatelevel_routed.json", "flow_gatelevel_kit.spice", "clk rst_n q run"),
    ("flow_slack_known.rpt", "flow_gatelevel_kit.spice", None),
])
def test_gatelevel_bad_input_fails_and_keeps_the_old_file(tmp_path, netlist, kit, ports):
    output = tmp_path / "toggle.spice"
    output.write_text("old\n")
    result = convert(netlist, output, kit=kit, ports=ports)
    assert result.returncode != 0
    assert "gatelevel_spice:" in result.stderr
    assert output.read_text() == "old\n"
