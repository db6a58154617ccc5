import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import lef_pins  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "READY"]


def rows_of(name, order=PORTS):
    macro = lef_pins.read_lef(CASES / name, "latch")
    rows, inner = lef_pins.pin_rows(macro, order)
    return [(row["pin"], row["direction"], row["edge"], row["layer"],
             tuple(round(value, 6) for value in row["centre"]),
             tuple(round(value, 6) for value in row["size"])) for row in rows], inner


# known macro

def test_size_comes_from_the_named_macro():
    macro = lef_pins.read_lef(CASES / "lef_known.lef", "latch")
    assert (macro.width, macro.height) == (120.0, 80.0)
    other = lef_pins.read_lef(CASES / "lef_known.lef", "other")
    assert (other.width, other.height) == (10.0, 10.0)


def test_pins_are_placed_after_the_origin_shift():
    rows, inner = rows_of("lef_known.lef")
    assert rows == [
        ("VDD", "power", "top", "met3", (15.0, 79.0), (20.0, 2.0)),
        ("VDD", "power", "top", "met4", (75.0, 79.0), (20.0, 2.0)),
        ("VSS", "ground", "bottom", "met4", (15.0, 1.0), (20.0, 2.0)),
        ("INP", "input", "left", "met2", (0.5, 22.5), (1.0, 1.0)),
        ("INN", "input", "left", "met2", (0.5, 52.75), (1.0, 1.5)),
        ("OUTP", "output", "right", "met3", (119.0, 33.0), (2.0, 2.0)),
        ("READY", "output", "right and bottom", "met1", (119.75, 0.5), (0.5, 1.0)),
    ]
    assert inner == 1


def test_pins_in_the_other_order_give_the_same_rows():
    assert rows_of("lef_swapped.lef") == rows_of("lef_known.lef")


def test_pins_without_an_order_go_by_name():
    rows, _ = rows_of("lef_known.lef", order=["OUTP"])
    assert [row[0] for row in rows] == ["OUTP", "INN", "INP", "READY", "VDD", "VDD", "VSS"]


def test_edges_of_a_rectangle_in_a_corner_and_inside():
    rect = lef_pins.Rect("met1", 0.0, 79.0, 1.0, 80.0)
    assert lef_pins.edges(rect, 120.0, 80.0) == ["left", "top"]
    assert lef_pins.edges(lef_pins.Rect("met1", 10.0, 10.0, 11.0, 11.0), 120.0, 80.0) == []
    assert lef_pins.edges(lef_pins.Rect("met1", 60.0, 0.0, 61.0, 1.0), 80.0, 120.0) == ["bottom"]


def test_table_gives_centre_and_size():
    table, inner = lef_pins.pin_table(lef_pins.read_lef(CASES / "lef_known.lef", "latch"), PORTS)
    assert "| INN | input | left | met2 | 0.500, 52.750 | 1.000 × 1.500 |" in table
    assert inner == 1


# bad input

def test_missing_file_fails():
    with pytest.raises(lef_pins.LefError, match="no LEF"):
        lef_pins.read_lef(CASES / "lef_absent.lef", "latch")


def test_truncated_file_fails():
    with pytest.raises(lef_pins.LefError, match="ends inside PIN OUTP of latch"):
        lef_pins.read_lef(CASES / "lef_truncated.lef", "latch")


def test_garbled_number_fails():
    with pytest.raises(lef_pins.LefError, match="not a number: '5O.000'"):
        lef_pins.read_lef(CASES / "lef_garbled.lef", "latch")


def test_missing_macro_fails():
    with pytest.raises(lef_pins.LefError, match="no MACRO vesal"):
        lef_pins.read_lef(CASES / "lef_known.lef", "vesal")


@pytest.mark.parametrize("old, new, message", [
    ("  SIZE 120.000 BY 80.000 ;\n", "", "has no SIZE"),
    ("SIZE 120.000 BY 80.000", "SIZE 120.000 80.000", "SIZE is not"),
    ("RECT -5.000 20.000 -4.000 21.000 ;", "RECT -5.000 20.000 -4.000 ;", "four numbers"),
    ("RECT -5.000 20.000 -4.000 21.000 ;", "RECT -5.000 20.000 -4.000 nan ;", "not a number"),
    ("    PORT\n      LAYER met2 ;\n        RECT -5.000 20.000", "    PORT\n        RECT -5.000 20.000", "before any LAYER"),
    ("  END INP\n  PIN INN", "  END INN\n  PIN INN", "END INN closes PIN INP"),
    ("END LIBRARY\n", "", "without END LIBRARY"),
    ("    USE GROUND ;", "    USE GROUND ;\n    RECT 0 0 1 1 ;", "unknown statement RECT"),
])
def test_garbled_structure_fails(tmp_path, old, new, message):
    text = (CASES / "lef_known.lef").read_text()
    assert old in text
    path = tmp_path / "bad.lef"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(lef_pins.LefError, match=message):
        lef_pins.read_lef(path, "latch")


def test_pin_off_the_boundary_fails(tmp_path):
    text = (CASES / "lef_known.lef").read_text().replace("RECT -5.000 20.000 -4.000 21.000", "RECT 5.000 20.000 6.000 21.000")
    path = tmp_path / "inner.lef"
    path.write_text(text)
    with pytest.raises(lef_pins.LefError, match="INP of latch does not reach"):
        lef_pins.pin_rows(lef_pins.read_lef(path, "latch"), PORTS)


def test_command_fails_on_a_missing_file(capsys):
    assert lef_pins.main([str(CASES / "lef_absent.lef"), "latch"]) == 1
    assert "no LEF" in capsys.readouterr().err
    assert lef_pins.main([str(CASES / "lef_known.lef"), "latch"]) == 0
    assert "120.000 × 80.000" in capsys.readouterr().out
