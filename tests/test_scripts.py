"""Known-answer tests of the measurement scripts that the benches source."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def run(case):
    """Run one case deck from the project root and return its printed figures."""
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / case)],
        cwd=ROOT, capture_output=True, text=True, timeout=120, check=False,
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


# holds

def test_holds_known_error_is_input_referred():
    figures = run("holds_known.sp")
    assert figures["holds_checked"] == 4
    assert figures["transfer_error_mv"] == pytest.approx(6.0, abs=0.05)


@pytest.mark.parametrize("case", ["holds_order_a.sp", "holds_order_b.sp"])
def test_holds_worst_in_either_order(case):
    assert run(case)["transfer_error_mv"] == pytest.approx(10.0, abs=0.05)


def test_holds_reads_after_the_rising_clock_edge():
    assert run("holds_late.sp")["transfer_error_mv"] == pytest.approx(8.0, abs=0.05)


def test_holds_ignores_moves_after_the_hold_time():
    assert run("holds_after.sp")["transfer_error_mv"] == pytest.approx(0.0, abs=0.05)


def test_holds_catches_a_sign_error():
    assert run("holds_sign.sp")["transfer_error_mv"] == pytest.approx(1600.0, abs=1.0)


def test_holds_missing_input_prints_no_figure():
    assert "transfer_error_mv" not in run("holds_missing.sp")


# loopgain

def test_loopgain_known_loop():
    figures = run("loopgain_known.sp")
    assert figures["known_sign"] == 1
    assert figures["pm_known_deg"] == pytest.approx(16.28, abs=0.3)
    assert figures["ugf_known_mhz"] == pytest.approx(12.39, rel=0.01)


def test_loopgain_positive_feedback_fails_any_margin():
    figures = run("loopgain_positive.sp")
    assert figures["known_sign"] == -1
    assert figures["pm_known_deg"] == -180


def test_loopgain_missing_run_prints_no_figure():
    figures = run("loopgain_missing.sp")
    assert "pm_known_deg" not in figures
    assert "known_sign" not in figures


# settle

@pytest.mark.parametrize("case", ["settle_known.sp", "settle_swapped.sp"])
def test_settle_known_errors(case):
    figures = run(case)
    assert figures["error_mv"] == pytest.approx(0.6, abs=0.01)
    assert figures["memory_mv"] == pytest.approx(0.6, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(30.15, abs=0.1)


def test_settle_gain_of_unequal_references():
    assert run("settle_gain.sp")["gain"] == pytest.approx(0.50625, abs=1e-5)


def test_settle_gain_catches_swapped_outputs():
    assert run("settle_gain_sign.sp")["gain"] == pytest.approx(-0.50625, abs=1e-5)


def test_settle_gain_needs_the_sample():
    assert "gain" not in run("settle_no_sample.sp")


def test_settle_missing_input_prints_no_figure():
    figures = run("settle_missing.sp")
    assert "error_mv" not in figures
    assert "settle_ns" not in figures


# step

def test_step_known_overshoot():
    figures = run("step_known.sp")
    assert figures["known_step_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["known_overshoot_pct"] == pytest.approx(37.18, abs=0.3)


def test_step_first_order_has_none():
    assert run("step_first_order.sp")["known_overshoot_pct"] == pytest.approx(0.0, abs=0.05)


def test_step_wrong_way_fails_any_limit():
    figures = run("step_falling.sp")
    assert figures["known_step_mv"] == pytest.approx(-4.0, abs=0.01)
    assert figures["known_overshoot_pct"] == 1000


def test_step_missing_response_prints_no_figure():
    figures = run("step_missing.sp")
    assert "known_overshoot_pct" not in figures
    assert "known_step_mv" not in figures
