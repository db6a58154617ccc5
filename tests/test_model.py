"""Known-answer tests of the latch model's measurements and fits."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bench, measure
from model.latch import Latch, linear_residue
from model.measure import MeasurementError

CASES = ROOT / "tests" / "cases"
SWEEP = np.logspace(5, np.log10(2e9), 170)


def two_pole(freq, dc_gain, pole1, pole2):
    return dc_gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))


def exponential_step(start, amplitude, tau, end=500e-9, step=0.05e-9):
    t = np.arange(0, end, step)
    v = np.where(t < start, 0.0, amplitude * (1 - np.exp(-(t - start) / tau)))
    return t, v


def latch(**changes):
    values = dict(dc_gain=1e4, dc_gain_fs=1e4, beta=0.4, unity_hz=50e6, pole2_hz=300e6, slew=1e9,
                  offset=0.0, memory=0.0, noise_hold=0.0, noise_az=0.0, noise_cf=0.0)
    values.update(changes)
    return Latch(**values)


# SNDR

def test_sndr_of_a_sine_with_known_noise():
    n = np.arange(4096)
    rng = np.random.default_rng(7)
    sine = np.sin(2 * np.pi * 1031 * n / 4096)
    assert measure.sndr_db(sine + rng.normal(0, 1e-3, 4096), 1031) == pytest.approx(56.99, abs=0.25)
    assert measure.sndr_db(sine + rng.normal(0, 2e-3, 4096), 1031) == pytest.approx(50.97, abs=0.25)


def test_sndr_counts_distortion_and_ignores_dc():
    n = np.arange(4096)
    phase = 2 * np.pi * 101 * n / 4096
    record = 0.3 + np.sin(phase) + 0.01 * np.sin(3 * phase)
    assert measure.sndr_db(record, 101) == pytest.approx(40.0, abs=0.01)


def test_spectrum_of_a_full_scale_sine_and_its_frequency():
    n = np.arange(4096)
    sine = 0.4 * np.sin(2 * np.pi * 1031 * n / 4096) + 0.1
    frequency, power = measure.spectrum_dbfs(sine, 0.4, 10e6)
    peak = int(np.argmax(power))
    assert frequency[peak] == pytest.approx(1031 * 10e6 / 4096)
    assert power[peak] == pytest.approx(0.0, abs=0.01)
    half = measure.spectrum_dbfs(0.5 * sine, 0.4, 10e6)[1]
    assert half[peak] == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(MeasurementError):
        measure.spectrum_dbfs(sine[:15], 0.4, 10e6)


def test_sndr_rejects_a_tone_in_another_bin():
    n = np.arange(4096)
    with pytest.raises(MeasurementError, match="bin 1031"):
        measure.sndr_db(np.sin(2 * np.pi * 1033 * n / 4096), 1031)


def test_model_sndr_falls_by_3_db_for_twice_the_noise_power():
    quiet = bench.long_record(latch(noise_hold=300e-6))[0]
    loud = bench.long_record(latch(noise_hold=300e-6 * math.sqrt(2)))[0]
    signal_rms = 0.5 * 0.8 * 10 ** (-0.5 / 20) / math.sqrt(2)
    assert quiet == pytest.approx(20 * math.log10(signal_rms / 300e-6), abs=0.3)
    assert quiet - loud == pytest.approx(3.01, abs=0.2)


# settling time

@pytest.mark.parametrize("amplitude", [0.4, -0.4])
def test_settling_time_of_a_known_exponential(amplitude):
    t, v = exponential_step(10e-9, amplitude, 4e-9)
    final = measure.value_at(t, v, 410e-9)
    settle = measure.settling_time(t, v, 10e-9, 410e-9, final, 0.4e-3)
    assert settle == pytest.approx(4e-9 * math.log(1000), abs=0.05e-9)


def test_settling_time_of_a_waveform_that_never_settles():
    t, v = exponential_step(10e-9, 0.4, 4e-9)
    with pytest.raises(MeasurementError, match="never settles"):
        measure.settling_time(t, v, 10e-9, 410e-9, 0.5, 0.4e-3)


def transfers(tau_positive, tau_negative):
    """The settle deck's +FS and -FS holds as exponentials, with their P2."""
    t = np.arange(0, 2400e-9, 0.05e-9)
    p2 = np.zeros_like(t)
    vd = np.zeros_like(t)
    for start, sign, tau in ((1351.5e-9, 1, tau_positive), (1951.5e-9, -1, tau_negative)):
        hold = (t >= start) & (t < start + 448e-9)
        p2[hold] = 1.8
        vd[hold] = sign * 0.4 * (1 - np.exp(-(t[hold] - start) / tau))
    return t, vd, p2


@pytest.mark.parametrize("taus", [(4e-9, 5e-9), (5e-9, 4e-9)])
def test_transfer_settling_takes_the_worst_in_either_order(taus):
    t, vd, p2 = transfers(*taus)
    assert bench.transfer_settling(t, vd, p2, 0.9) == pytest.approx(5e-9 * math.log(1000), abs=0.1e-9)


def test_transfer_settling_catches_a_sign_error():
    t, vd, p2 = transfers(4e-9, 4e-9)
    with pytest.raises(MeasurementError, match="transfer holds"):
        bench.transfer_settling(t, -vd, p2, 0.9)


# loop fits

def test_crossover_and_margin_of_a_known_two_pole_loop():
    dc_gain, pole1, pole2 = 1000.0, 50e3, 200e6
    loop = two_pole(SWEEP, dc_gain, pole1, pole2)
    a, b = 1 / pole1 ** 2 / pole2 ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2
    squared = (-b + math.sqrt(b * b - 4 * a * (1 - dc_gain ** 2))) / (2 * a)
    crossing = math.sqrt(squared)
    margin = 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))
    assert measure.crossover(SWEEP, loop) == pytest.approx(crossing, rel=0.005)
    assert measure.phase_margin(SWEEP, loop) == pytest.approx(margin, abs=0.2)
    assert measure.unity_product(SWEEP, loop) == pytest.approx(dc_gain * pole1, rel=0.005)


def test_second_pole_recovered_from_the_margin():
    unity, pole2 = 60e6, 150e6
    loop = unity / (1j * SWEEP * (1 + 1j * SWEEP / pole2))
    fitted = measure.second_pole(measure.unity_product(SWEEP, loop), measure.phase_margin(SWEEP, loop))
    assert fitted == pytest.approx(pole2, rel=0.01)


def test_a_margin_of_90_degrees_or_more_is_one_pole():
    assert measure.second_pole(60e6, 90.2) == math.inf
    with pytest.raises(MeasurementError, match="does not settle"):
        measure.second_pole(60e6, -3.0)


def test_beta_is_the_ratio_of_loop_and_open_loop_products():
    amplifier = two_pole(SWEEP, 3e4, 5e3, 400e6)
    loop = 0.4 * amplifier
    beta = measure.unity_product(SWEEP, loop) / measure.unity_product(SWEEP, amplifier)
    assert beta == pytest.approx(0.4, rel=0.001)


def test_positive_feedback_has_no_margin():
    with pytest.raises(MeasurementError, match="positive feedback"):
        measure.phase_margin(SWEEP, -two_pole(SWEEP, 1000, 50e3, 200e6))


def test_a_gain_that_never_crosses_1():
    with pytest.raises(MeasurementError, match="never falls"):
        measure.crossover(SWEEP, two_pole(SWEEP, 1e6, 50e3, 1e12))


def test_unity_product_refuses_a_flat_gain():
    with pytest.raises(MeasurementError, match="not as one pole"):
        measure.unity_product(SWEEP, two_pole(SWEEP, 1000, 100e6, 1e9))


# slew rate

def trapezoid(rise, fall, first_rising):
    """-0.5 V to +0.5 V and back at the given slopes in V/s."""
    t = np.arange(0, 300e-9, 0.01e-9)
    up = np.clip(-0.5 + rise * (t - 20e-9), -0.5, 0.5)
    down = np.clip(0.5 - fall * (t - 150e-9), -0.5, 0.5)
    if not first_rising:
        up = np.clip(0.5 - fall * (t - 20e-9), -0.5, 0.5)
        down = np.clip(-0.5 + rise * (t - 150e-9), -0.5, 0.5)
    return t, np.where(t < 150e-9, up, down)


@pytest.mark.parametrize("first_rising", [True, False])
@pytest.mark.parametrize("rise, fall", [(100e6, 60e6), (60e6, 100e6)])
def test_slew_rate_is_the_slower_edge(rise, fall, first_rising):
    t, v = trapezoid(rise, fall, first_rising)
    assert measure.slew_rate(t, v, -0.1, 0.1) == pytest.approx(60e6, rel=0.005)


def test_slew_rate_needs_both_edges():
    t = np.arange(0, 100e-9, 0.01e-9)
    with pytest.raises(MeasurementError, match="both ways"):
        measure.slew_rate(t, np.clip(-0.5 + 1e8 * t, -0.5, 0.5), -0.1, 0.1)


# the model's equations

def test_static_gain_error_of_the_finite_loop_gain():
    model = latch(dc_gain=1000.0, dc_gain_fs=1000.0, beta=0.5)
    assert model.static_output(0.8) == pytest.approx(0.4 / 1.002, rel=1e-9)


def test_gain_falls_at_full_scale_output():
    model = latch(dc_gain=1e9, dc_gain_fs=500.0, beta=0.5)
    out = float(model.static_output(0.8))
    assert out * (1 + 1 / (float(model.open_loop_gain(out)) * 0.5)) == pytest.approx(0.4, rel=1e-9)
    assert out == pytest.approx(0.4 / 1.004, rel=1e-4)
    assert float(model.static_output(0.008)) == pytest.approx(0.004, rel=1e-6)


def test_linear_hold_response_is_the_two_pole_step():
    unity, pole2 = 50e6, 300e6
    model = latch(unity_hz=unity, pole2_hz=pole2, slew=math.inf)
    roots = np.roots([1, 2 * math.pi * pole2, 4 * math.pi ** 2 * unity * pole2])
    t = 20e-9
    expected = 1 + (roots[1] * np.exp(roots[0] * t) - roots[0] * np.exp(roots[1] * t)) / (roots[0] - roots[1])
    assert float(model.hold_response(np.array([1.0]), t)[0]) == pytest.approx(expected.real, abs=1e-6)


def test_slewing_sets_the_early_ramp():
    model = latch(unity_hz=1e9, pole2_hz=20e9, slew=50e6)
    lag = 1 / (2 * math.pi * 20e9)
    assert float(model.hold_response(np.array([0.4]), 4e-9)[0]) == pytest.approx(50e6 * (4e-9 - lag), rel=0.01)
    assert float(model.hold_response(np.array([-0.4]), 4e-9)[0]) == pytest.approx(-50e6 * (4e-9 - lag), rel=0.01)


@pytest.mark.parametrize("pole2", [10e9, math.inf])
def test_one_pole_residue(pole2):
    assert linear_residue(10e6, pole2, 20e-9) == pytest.approx(math.exp(-2 * math.pi * 10e6 * 20e-9), rel=0.005)


def test_memory_and_offset_of_held_samples():
    model = latch(memory=0.5, offset=1e-3, unity_hz=1e9, pole2_hz=10e9)
    held = model.held(np.array([0.8, 0.0, 0.0]), np.random.default_rng(1))
    settled = float(model.static_output(0.8))
    assert held == pytest.approx([settled + 1e-3, 0.5 * (settled + 1e-3) + 1e-3,
                                  0.5 * (0.5 * (settled + 1e-3) + 1e-3) + 1e-3], abs=1e-7)


def test_ktc_of_two_1_pf_capacitors():
    assert measure.ktc_uv(1e-12, 300.0) == pytest.approx(91.02, abs=0.02)
    assert measure.total_uv(300.0, 400.0) == pytest.approx(500.0)


# simulator output

def test_figures_of_a_good_log():
    figures = measure.read_figures(CASES / "model_log_good.log", ["hold_uv", "az_gain", "loop_done"])
    assert figures == {"hold_uv": 303.939, "az_gain": 1.70761, "loop_done": 1.0}


@pytest.mark.parametrize("case, message", [
    ("model_log_missing.log", "no figure az_input_uv, loop_done"),
    ("model_log_garbled.log", "hold_uv is not a number"),
    ("model_log_nan.log", "hold_uv is not finite"),
    ("model_log_error.log", "the simulation failed"),
    ("model_log_absent.log", "no simulation log"),
])
def test_bad_logs_fail(case, message):
    with pytest.raises(MeasurementError, match=message):
        measure.read_figures(CASES / case, ["hold_uv", "az_gain", "az_input_uv", "loop_done"])


def test_known_table():
    freq, (gain,) = measure.read_table(CASES / "model_table_known.txt", 1, complex_values=True)
    assert list(freq) == [1e5, 1e6, 1e7, 1e8]
    assert gain[1] == pytest.approx(1 - 0.5j)


@pytest.mark.parametrize("case, message", [
    ("model_table_garbled.txt", "not a row of numbers"),
    ("model_table_truncated.txt", "2 columns, expected 3"),
    ("model_table_absent.txt", "no simulation output"),
])
def test_bad_tables_fail(case, message):
    with pytest.raises(MeasurementError, match=message):
        measure.read_table(CASES / case, 1, complex_values=True)


def test_a_table_too_short_to_measure():
    with pytest.raises(MeasurementError, match="too short"):
        measure.read_table(CASES / "model_table_short.txt", 1, complex_values=True)


@pytest.mark.parametrize("case, source", [
    ("model_netlist_extracted.spice", "extracted"),
    ("model_netlist_schematic.spice", "schematic"),
])
def test_core_source(case, source):
    assert bench.core_source(CASES / case) == source


def test_netlist_without_the_core_fails():
    with pytest.raises(MeasurementError, match="no vesal_core"):
        bench.core_source(CASES / "model_netlist_nocore.spice")


def test_bench_outside_signoff_fails_clearly():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60, check=False)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER" in result.stderr
    assert result.stdout == ""
