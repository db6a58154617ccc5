import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(CASE, root)
    return root


def build(root, *extra):
    out = root / "doc" / "datasheet.md"
    status = datasheet.main(["--root", str(root), "--signoff", "run", "--run", "test run",
                             "--out", str(out), "--no-plots", "signoff/mini.toml", *extra])
    return status, out


def line_of(text, row):
    return next(line for line in text.splitlines() if f"({row})" in line)


# source from the configuration

def test_drawn_core_is_extracted_although_values_say_schematic(project):
    status, out = build(project)
    assert status == 0
    settling = line_of(out.read_text(), "settling")
    assert "extracted (blocka schematic)" in settling
    assert "| schematic |" not in settling


def test_schematic_bench_and_model_bench(project):
    _, out = build(project)
    text = out.read_text()
    assert "| schematic |" in line_of(text, "gain")
    assert "| model |" in line_of(text, "model_settling")


def test_layout_removed_makes_settle_schematic(project):
    config = project / "signoff" / "mini.toml"
    config.write_text(config.read_text().replace('layout = "build/gds/core.gds"\n', ""))
    _, out = build(project)
    assert "| schematic |" in line_of(out.read_text(), "settling")


# worst and margin

def test_worst_of_a_maximum_in_both_orders():
    for entries in ([("a", 0.31), ("b", 0.52)], [("b", 0.52), ("a", 0.31)]):
        assert datasheet.worst(entries, None, 0.8) == ("b", 0.52)


def test_worst_of_a_minimum_in_both_orders():
    for entries in ([("a", 80.0), ("b", 71.5)], [("b", 71.5), ("a", 80.0)]):
        assert datasheet.worst(entries, 66.0, None) == ("b", 71.5)


def test_worst_of_a_window_takes_the_nearer_edge():
    for entries in ([("low", -1.2), ("high", 1.4)], [("high", 1.4), ("low", -1.2)]):
        assert datasheet.worst(entries, -2.0, 2.0) == ("high", 1.4)
    assert datasheet.margin(1.4, -2.0, 2.0) == pytest.approx(0.6)
    assert datasheet.margin(-2.5, -2.0, 2.0) == pytest.approx(-0.5)


def test_table_gives_worst_corner_margin_and_status(project):
    _, out = build(project)
    text = out.read_text()
    settling = line_of(text, "settling")
    assert "| 0.52 mV | ss_m40 | 0.28 mV |" in settling and "| met |" in settling
    gain = line_of(text, "gain")
    assert "| 71.5 dB | ss_m40 | 5.5 dB |" in gain
    assert "not measured, pending" in line_of(text, "model_settling")


def test_missed_row_says_missed(project):
    values = project / "run" / "mini" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("settling,ss_m40,0.52", "settling,ss_m40,0.95"))
    _, out = build(project)
    assert "| missed |" in line_of(out.read_text(), "settling")


# bad input

def test_missing_values_fail_and_overwrite_nothing(project):
    (project / "run" / "mini" / "spec" / "values.csv").unlink()
    out = project / "doc" / "datasheet.md"
    out.write_text("old")
    status, _ = build(project)
    assert status == 1
    assert out.read_text() == "old"


def test_garbled_values_fail(project):
    values = project / "run" / "mini" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("0.31", "nan-ish"))
    status, _ = build(project)
    assert status == 1


def test_missing_deck_fails(project):
    (project / "benches" / "settle.sp").unlink()
    status, _ = build(project)
    assert status == 1


def test_missing_plot_data_fails(project):
    out = project / "doc" / "datasheet.md"
    status = datasheet.main(["--root", str(project), "--signoff", "run", "--run", "test run",
                             "--out", str(out), "signoff/mini.toml"])
    assert status == 1
    assert not out.exists()


# curves

def test_settling_window_starts_at_p2_and_refers_to_the_input():
    since = [-20e-9, -5e-9, 0, 10e-9, 20e-9, 400e-9]
    p2 = [1.8, 0, 1.8, 1.8, 1.8, 1.8]
    vd = [0.1, 0, 0.38, 0.399, 0.4, 0.4]
    window = datasheet.settling_window(since, vd, p2)
    assert window[0][0] == 0
    assert window[0][1] == pytest.approx(-0.04)
    assert window[1] == (pytest.approx(10e-9), pytest.approx(-0.002))
    assert len(window) == 3
    with pytest.raises(datasheet.DatasheetError):
        datasheet.settling_window(since, vd, [0] * 6)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.settling_window(since[:-1], vd[:-1], p2[:-1])


def test_sample_values_read_each_sample(tmp_path):
    for index, value in ((1, "0.25"), (2, "-0.5")):
        folder = tmp_path / "offset" / f"tt_27_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"residual_mv = {value}\n")
    assert sorted(datasheet.sample_values(tmp_path, "offset", "tt_27", "residual_mv")) == [-0.5, 0.25]
    (tmp_path / "offset" / "tt_27_sample_2" / "run.log").write_text("residual_mv = garbled\n")
    with pytest.raises(datasheet.MeasurementError):
        datasheet.sample_values(tmp_path, "offset", "tt_27", "residual_mv")


def test_readme_rows_follow_the_datasheet(project):
    readme = project / "README.md"
    readme.write_text("# mini\n\nintro\n\n<!-- rows from scripts/datasheet.py -->\nold\n<!-- end of rows -->\n\nrest\n")
    status, out = build(project, "--readme", str(readme))
    assert status == 0
    text = readme.read_text()
    assert "old" not in text and text.startswith("# mini\n\nintro") and text.endswith("rest\n")
    assert line_of(text, "settling") == line_of(out.read_text(), "settling")


def test_readme_without_markers_fails(project):
    readme = project / "README.md"
    readme.write_text("# mini\n")
    out = project / "doc" / "datasheet.md"
    status, _ = build(project, "--readme", str(readme))
    assert status == 1
    assert readme.read_text() == "# mini\n"
    assert not out.exists()


def test_reported_row_gives_its_range(project):
    _, out = build(project)
    sndr = line_of(out.read_text(), "sndr")
    assert "| reported | 54.7 to 57.8 dB | every corner run |" in sndr
    assert sndr.endswith("| model | reported |")


def test_gain_table_gives_each_corner_against_half(project):
    status, out = build(project)
    assert status == 0
    text = out.read_text()
    assert "| tt_27 | 0.50521 | +1.04% |" in text
    assert "| ss_m40 | 0.49875 | -0.25% |" in text


def test_missing_gain_fails(project):
    (project / "run" / "mini" / "spec" / "settle" / "ss_m40" / "run.log").write_text("error_mv = 0.03\n")
    status, out = build(project)
    assert status == 1
    assert not out.exists()
