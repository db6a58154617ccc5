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


def build(root, *extra, configs=("signoff/mini.toml", "signoff/minimacro.toml")):
    out = root / "doc" / "datasheet.md"
    status = datasheet.main(["--root", str(root), "--signoff", "run", "--run", "test run",
                             "--out", str(out), "--no-plots", *configs, *extra])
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
                             "--out", str(out), "signoff/mini.toml", "signoff/minimacro.toml"])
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
    assert "| reported | 57.8 dB | 54.7 to 57.8 dB | every corner run |" in sndr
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


# typical column

def test_typical_column_gives_the_tt_27_figure(project):
    _, out = build(project)
    text = out.read_text()
    assert "| at most 0.8 mV | 0.31 mV | 0.52 mV | ss_m40 |" in line_of(text, "settling")
    assert "| at least 66 dB | 80 dB | 71.5 dB | ss_m40 |" in line_of(text, "gain")
    assert "| at most 2 uA |  | 0.015 uA | ss_m40 |" in line_of(text, "macro_pd_current")


def test_typical_of_a_mismatch_row_is_its_worst_bound_in_both_orders():
    for entries in ([("tt_27, 3sigma of 30 samples", -1.2), ("tt_27, 3sigma of 30 samples", 1.4)],
                    [("tt_27, 3sigma of 30 samples", 1.4), ("tt_27, 3sigma of 30 samples", -1.2)]):
        assert datasheet.typical_text(entries + [("ss_m40, 3sigma of 30 samples", 1.9)], -2.0, 2.0, "mV") == "1.4 mV"
    assert datasheet.typical_text([("ss_m40", 0.5), ("tt_270", 0.1)], None, 0.8, "mV") == ""


# integration

def test_macro_size_comes_from_the_lef_and_the_lvs_area(project):
    _, out = build(project)
    text = out.read_text()
    assert "| Width | 120.00 µm | LEF SIZE |" in text
    assert "| Height | 80.00 µm | LEF SIZE |" in text
    assert "| Area | 9,600 µm² | LEF SIZE |" in text
    assert "| Area | 9,551 µm² | signoff's LVS, macro.area_um2 |" in text


def test_macro_without_an_lvs_area_gives_the_lef_size_alone(project):
    report = project / "run" / "minimacro" / "report.json"
    report.write_text(report.read_text().replace('"macro.area_um2": 9551.25, ', ""))
    status, out = build(project)
    assert status == 0
    assert "signoff's LVS" not in out.read_text()


def test_pin_table_follows_the_schematic_ports(project):
    _, out = build(project)
    rows = [line for line in out.read_text().splitlines() if " × " in line][1:]
    assert rows == [
        "| VDD | power | top | met4 | 15.000, 79.000 | 20.000 × 2.000 |",
        "| VSS | ground | bottom | met4 | 15.000, 1.000 | 20.000 × 2.000 |",
        "| INP | input | left | met2 | 0.500, 22.500 | 1.000 × 1.000 |",
        "| INN | input | left | met2 | 0.500, 52.750 | 1.000 × 1.500 |",
        "| OUTP | output | right | met3 | 119.000, 33.000 | 2.000 × 2.000 |",
        "| READY | output | top | met1 | 105.500, 79.500 | 1.000 × 1.000 |",
    ]
    assert "holds 1 more pin rectangle" in out.read_text()


def test_pin_capacitance_and_currents_at_each_corner(project):
    _, out = build(project)
    text = out.read_text()
    assert "| tt_27 | 1.8 V | 8.4 fF | 8.6 fF | 1.34 mA | 0.021 µA |" in text
    assert "| ss_m40 | 1.62 V | 9.1 fF | 9.3 fF | 1.17 mA | 0.015 µA |" in text
    assert "pins bench of minimacro (extracted)" in text


def test_macro_benches_are_extracted_and_a_listed_schematic_is_followed(project):
    _, out = build(project)
    assert "| extracted | met |" in line_of(out.read_text(), "macro_pd_current")
    config = datasheet.load_config(project, "signoff/minimacro.toml")
    for cell in config["cell"]:
        cell["layout"] = "build/gds/core.gds" if cell["name"] == "core" else ""
    assert datasheet.sources(config, project)["pins"] == "extracted (blocka, macro schematic)"


def test_block_areas_come_from_each_report(project):
    _, out = build(project)
    text = out.read_text()
    assert "| core | 5,820 µm² | mini |" in text
    assert "| macro | 9,551 µm² | minimacro |" in text


def test_template_without_integration_needs_no_macro(project):
    template = project / "doc" / "datasheet.in.md"
    kept = [line for line in template.read_text().splitlines()
            if not line.startswith("{macro") and "{blocks}" not in line and "macro_layout" not in line]
    template.write_text("\n".join(kept) + "\n")
    status, _ = build(project, configs=("signoff/mini.toml",))
    assert status == 0


# integration inputs that are missing or bad

def failed_untouched(project, **options):
    out = project / "doc" / "datasheet.md"
    out.write_text("old")
    status, _ = build(project, **options)
    return status == 1 and out.read_text() == "old"


def test_missing_macro_configuration_fails(project, capsys):
    assert failed_untouched(project, configs=("signoff/mini.toml",))
    assert "no configuration measures the pins of a drawn cell with a LEF" in capsys.readouterr().err


def test_a_lef_without_a_pins_bench_is_not_the_macro(project):
    config = project / "signoff" / "mini.toml"
    config.write_text(config.read_text().replace('layout = "build/gds/core.gds"',
                                                 'layout = "build/gds/core.gds"\nlef = ["lef/core.lef"]'))
    status, _ = build(project)
    assert status == 0


def test_undrawn_macro_fails(project):
    config = project / "signoff" / "minimacro.toml"
    config.write_text(config.read_text().replace('layout = "build/gds/macro.gds"', 'layout = ""'))
    assert failed_untouched(project)


def test_two_macros_with_a_lef_fail(project, capsys):
    config = project / "signoff" / "mini.toml"
    config.write_text(config.read_text().replace('layout = "build/gds/core.gds"',
                                                 'layout = "build/gds/core.gds"\nlef = ["lef/macro.lef"]')
                      + '\n[[bench]]\nname = "pins"\ndeck = "benches/pins.sp"\n')
    assert failed_untouched(project)
    assert "more than one drawn cell with a LEF and a pins bench" in capsys.readouterr().err


def test_missing_lef_fails(project, capsys):
    (project / "lef" / "macro.lef").unlink()
    assert failed_untouched(project)
    assert "no LEF" in capsys.readouterr().err


def test_truncated_lef_fails(project, capsys):
    lef = project / "lef" / "macro.lef"
    lef.write_text(lef.read_text().split("  END OUTP")[0])
    assert failed_untouched(project)
    assert "ends inside PIN OUTP of macro" in capsys.readouterr().err


def test_garbled_lef_fails(project, capsys):
    lef = project / "lef" / "macro.lef"
    lef.write_text(lef.read_text().replace("SIZE 120.000 BY 80.000", "SIZE 120.000 BY eighty"))
    assert failed_untouched(project)
    assert "not a number: 'eighty'" in capsys.readouterr().err


def test_missing_macro_run_fails(project):
    shutil.rmtree(project / "run" / "minimacro")
    assert failed_untouched(project)


def test_missing_macro_report_fails(project, capsys):
    (project / "run" / "minimacro" / "report.json").unlink()
    assert failed_untouched(project)
    assert "no report" in capsys.readouterr().err


def test_garbled_macro_report_fails(project):
    (project / "run" / "minimacro" / "report.json").write_text('{"figures": {"macro.area_um2": "wide"}}')
    assert failed_untouched(project)


def test_missing_pin_capacitance_at_one_corner_fails(project, capsys):
    (project / "run" / "minimacro" / "spec" / "pins" / "ss_m40" / "run.log").write_text("inp_ff = 9.1\n")
    assert failed_untouched(project)
    assert "no figure inn_ff" in capsys.readouterr().err


def test_missing_power_down_current_fails(project):
    shutil.rmtree(project / "run" / "minimacro" / "spec" / "pd" / "tt_27")
    assert failed_untouched(project)


def test_missing_running_power_fails(project):
    (project / "run" / "mini" / "spec" / "top" / "tt_27" / "run.log").write_text("power_mw = garbled\n")
    assert failed_untouched(project)


def test_missing_layout_picture_fails(project, capsys):
    (project / "doc" / "macro_layout.png").unlink()
    assert failed_untouched(project)
    assert "no picture macro_layout.png" in capsys.readouterr().err


def test_unknown_template_field_fails(project, capsys):
    template = project / "doc" / "datasheet.in.md"
    template.write_text(template.read_text() + "{macro_weight}\n")
    assert failed_untouched(project)
    assert "macro_weight" in capsys.readouterr().err


def test_macro_is_found_in_the_second_lef_of_its_list(project):
    (project / "lef" / "site.lef").write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    config = project / "signoff" / "minimacro.toml"
    config.write_text(config.read_text().replace('lef = ["lef/macro.lef"]', 'lef = ["lef/site.lef", "lef/macro.lef"]'))
    status, _ = build(project)
    assert status == 0
    (project / "lef" / "site.lef").write_text("VERSION 5.7 ;\nMACRO site\n")
    assert failed_untouched(project)
