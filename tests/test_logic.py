"""Tests of the sequencer bench's log reading and of its command's failures."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic", ROOT / "scripts" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


# counts

def test_known_count():
    assert logic.read_summary(CASES / "logic_known.log", "sequencer_tb") == (1234, 0)


def test_failures_counted_apart_from_checks():
    assert logic.read_summary(CASES / "logic_failure.log", "sequencer_tb") == (2100, 3)


def test_failure_lines_are_shown():
    lines = logic.failure_lines(CASES / "logic_failure.log", limit=2)
    assert len(lines) == 2
    assert lines[0].startswith("FAIL 1750.010 ns, wake_after_reset: READY rose")


def test_report_sums_every_run_and_ends_with_the_figure():
    lines = logic.report([("a", 100, 1), ("b", 300, 4), ("c", 200, 0)])
    assert lines[-1] == "failures = 5"
    assert lines[1] == "b: 300 checks, 4 failures"
    assert all("=" not in line for line in lines[:-1])


# logs that give no count

@pytest.mark.parametrize("case, bench", [
    ("logic_truncated.log", "sequencer_tb"),
    ("logic_garbled.log", "sequencer_tb"),
    ("logic_unmatched.log", "sequencer_reset_tb"),
    ("logic_twice.log", "sequencer_tb"),
    ("logic_no_checks.log", "sequencer_tb"),
    ("logic_binary.log", "sequencer_tb"),
    ("logic_known.log", "sequencer_reset_tb"),
    ("logic_absent.log", "sequencer_tb"),
])
def test_unreadable_log_fails(case, bench):
    with pytest.raises(logic.LogicError):
        logic.read_summary(CASES / case, bench)


# the command

def run_command(*arguments, path=""):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "logic.py"), *arguments],
                          cwd=ROOT, capture_output=True, text=True, env={"PATH": path},
                          check=False)


def test_missing_tool_fails_without_a_figure():
    result = run_command()
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "iverilog" in result.stderr


def test_existing_work_folder_is_not_overwritten(tmp_path):
    marker = tmp_path / "kept.log"
    marker.write_text("kept\n")
    result = run_command("--work", str(tmp_path), path=os.environ.get("PATH", ""))
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert marker.read_text() == "kept\n"
