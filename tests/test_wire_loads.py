"""Tests of the wire-load generator on small extractions with known loads."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def generate(case, out):
    return subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "wire_loads.py"), str(CASES / case), str(out)],
        capture_output=True, text=True, timeout=60, check=False,
    )


def capacitors(text, subckt):
    body = text.split(f".subckt {subckt} ")[1].split(f".ends {subckt}")[0]
    values = {}
    for line in body.splitlines():
        match = re.match(r"^C\d+ (\S+) (\S+) ([0-9.]+)f$", line)
        if match:
            values[(match.group(1), match.group(2))] = float(match.group(3))
    return values


@pytest.fixture
def known(tmp_path):
    out = tmp_path / "loads.spice"
    result = generate("wire_loads_known.spice", out)
    assert result.returncode == 0, result.stderr
    return out.read_text()


def test_ground_term_lumps_every_net_outside_the_kept_pairs(known):
    ota = capacitors(known, "vesal_ota_wires")
    assert ota[("OUTP", "VSS")] == pytest.approx(15.0)
    assert ota[("OUTN", "VSS")] == pytest.approx(10.0)


def test_kept_pair_adds_its_pieces_in_either_order(known):
    cmfb = capacitors(known, "vesal_cmfb_wires")
    assert cmfb[("OUTP", "CMC")] == pytest.approx(6.0)
    assert ("OUTP", "VSS") not in cmfb


def test_plates_stay_a_coupling(known):
    switches = capacitors(known, "vesal_switches_wires")
    assert switches[("GP", "XP")] == pytest.approx(7.0)
    assert switches[("GP", "VSS")] == pytest.approx(12.0)


def test_phase_loads_carry_wiring_and_switch_gates(known):
    phases = capacitors(known, "vesal_phase_loads")
    assert phases[("P1", "VSS")] == pytest.approx(10.5)
    assert phases[("P1", "P1B")] == pytest.approx(4.0)
    body = known.split(".subckt vesal_phase_loads")[1]
    assert "XM1 VCM P2 VCM VSS sky130_fd_pr__nfet_01v8" in body
    assert "XM2 VCM P2B VCM VDD sky130_fd_pr__pfet_01v8" in body
    assert "xota_o1n" not in body


@pytest.mark.parametrize("case", ["wire_loads_missing_net.spice", "wire_loads_garbled.spice",
                                  "wire_loads_truncated.spice", "no_such_extraction.spice"])
def test_bad_extraction_fails_and_keeps_the_old_file(case, tmp_path):
    out = tmp_path / "loads.spice"
    out.write_text("old\n")
    result = generate(case, out)
    assert result.returncode != 0
    assert "wire_loads:" in result.stderr
    assert out.read_text() == "old\n"
