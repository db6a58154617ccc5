"""Command bench of the latch model: block runs at one corner, the fit and the long record."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import measure
from model.latch import Latch, memory_fraction
from model.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

FULL_SCALE = 0.8
SETTLE_BAND = 0.4e-3
FINAL_AFTER = 400e-9
HELD_AFTER = 45e-9
AZ_TIME = 45e-9
CF = 1e-12
SLEW_BAND = (-0.1, 0.1)

RECORD = 4096
SAMPLE_RATE = 10e6
SIGNAL_BIN = 1031
AMPLITUDE_DBFS = -0.5
SEED = 1

# times just before the holds of the settle deck: a zero, +FS and -FS sample
ZERO_SEARCH = 1840e-9
POSITIVE_SEARCH = 1340e-9
NEGATIVE_SEARCH = 1940e-9


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not run by signoff: {', '.join(missing)} not set")
    setting = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(setting[name]).is_file():
            raise MeasurementError(f"{name} names no file: {setting[name]}")
    return setting


def core_source(netlist):
    """'extracted' or 'schematic', from the body of vesal_core in the netlist."""
    body = None
    for line in Path(netlist).read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "vesal_core"]:
            body = []
        elif body is not None and words[:1] == [".ends"]:
            break
        elif body is not None and words:
            body.append(words)
    if body is None:
        raise MeasurementError(f"{netlist}: no vesal_core")
    return "schematic" if any(words[-1] == "vesal_ota" for words in body) else "extracted"


def simulate(name, folder, setting, figures):
    """Write one deck of model/ with the corner's header and cells, run it, read its figures."""
    template = (ROOT / "model" / f"{name}.sp").read_text().splitlines()
    lines = [template[0],
             f".include {setting['SIGNOFF_HEADER']}",
             f".include {setting['SIGNOFF_NETLIST']}"]
    lines += [line.replace("$ROOT", str(ROOT)) for line in template[1:]]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        raise MeasurementError(f"{log}: ngspice exited with {result.returncode}")
    return measure.read_figures(log, [f"{name}_done"] + figures)


def fit(folder, setting):
    """Fit the model's parameters from the three block runs."""
    fitted = {}

    # open-loop OTA
    freq, (mid, full) = measure.read_table(folder / "ota_ac.txt", 2, complex_values=True)
    fitted["gain_db"] = measure.low_frequency_gain_db(mid)
    fitted["gain_fs_db"] = measure.low_frequency_gain_db(full)
    gbw = measure.unity_product(freq, mid)
    fitted["gbw_mhz"] = gbw / 1e6
    fitted["ugf_ota_mhz"] = measure.crossover(freq, mid) / 1e6
    time, (step,) = measure.read_table(folder / "ota_tran.txt", 1)
    fitted["slew_v_per_us"] = measure.slew_rate(time, step, *SLEW_BAND) / 1e6

    # hold and auto-zero loops
    for loop in ("hold", "az"):
        freq, (gain,) = measure.read_table(folder / f"loop_{loop}.txt", 1, complex_values=True)
        unity = measure.unity_product(freq, gain)
        margin = measure.phase_margin(freq, gain)
        suffix = "" if loop == "hold" else "_az"
        fitted[f"bgbw{suffix}_mhz"] = unity / 1e6
        fitted[f"beta{suffix}"] = unity / gbw
        fitted[f"pm{suffix}_deg"] = margin
        fitted[f"ugf{suffix}_mhz"] = measure.crossover(freq, gain) / 1e6
        fitted[f"pole2{suffix}_mhz"] = measure.second_pole(unity, margin) / 1e6

    # noise terms
    noise = measure.read_figures(folder / "loop.log", ["hold_uv", "az_input_uv", "az_gain"])
    fitted["hold_uv"] = noise["hold_uv"]
    fitted["az_uv"] = noise["az_input_uv"] * noise["az_gain"]
    fitted["cf_uv"] = measure.ktc_uv(CF, float(setting["SIGNOFF_TEMP"]) + 273.15)
    fitted["memory_ppm"] = 1e6 * memory_fraction(fitted["beta_az"], 1e6 * fitted["bgbw_az_mhz"],
                                                 1e6 * fitted["pole2_az_mhz"], noise["az_gain"], AZ_TIME)

    # transistor transfers
    time, (vd, p2) = measure.read_table(folder / "settle_tran.txt", 2)
    half = float(setting["SIGNOFF_VDD"]) / 2
    fitted["settle_tran_ns"] = 1e9 * transfer_settling(time, vd, p2, half)
    start = measure.hold_start(time, p2, half, ZERO_SEARCH)
    fitted["offset_mv"] = 1e3 * measure.value_at(time, vd, start + HELD_AFTER) / 0.5
    return fitted


def transfer_settling(time, vd, p2, half):
    """Worst settling time of the +FS and -FS transfers of the settle deck."""
    settle = []
    for sign, search in ((1, POSITIVE_SEARCH), (-1, NEGATIVE_SEARCH)):
        start = measure.hold_start(time, p2, half, search)
        end = start + FINAL_AFTER
        final = measure.value_at(time, vd, end)
        if sign * final < 0.3:
            raise MeasurementError(f"the {sign * FULL_SCALE:+.1f} V transfer holds {final:.3f} V")
        settle.append(measure.settling_time(time, vd, start, end, final, SETTLE_BAND))
    return max(settle)


def latch_from(fitted):
    return Latch(
        dc_gain=10 ** (fitted["gain_db"] / 20),
        dc_gain_fs=10 ** (fitted["gain_fs_db"] / 20),
        beta=fitted["beta"],
        unity_hz=1e6 * fitted["bgbw_mhz"],
        pole2_hz=1e6 * fitted["pole2_mhz"],
        slew=1e6 * fitted["slew_v_per_us"],
        offset=0.5e-3 * fitted["offset_mv"],
        memory=1e-6 * fitted["memory_ppm"],
        noise_hold=1e-6 * fitted["hold_uv"],
        noise_az=1e-6 * fitted["az_uv"],
        noise_cf=1e-6 * fitted["cf_uv"],
        hold_time=HELD_AFTER,
    )


def model_settling(latch):
    """Worst settling time of the model's +FS and -FS transfers."""
    times = []
    for sample in (FULL_SCALE, -FULL_SCALE):
        time, trace = latch.hold_response(latch.static_output(np.array([sample])), FINAL_AFTER, record=True)
        out = trace[:, 0]
        times.append(measure.settling_time(time, out, 0.0, FINAL_AFTER, out[-1], SETTLE_BAND))
    return max(times)


def long_record(latch):
    """SNDR of the held outputs of a coherent sine near full scale."""
    index = np.arange(RECORD)
    amplitude = FULL_SCALE * 10 ** (AMPLITUDE_DBFS / 20)
    samples = amplitude * np.sin(2 * math.pi * SIGNAL_BIN * index / RECORD)
    held = latch.held(samples, np.random.default_rng(SEED))
    return measure.sndr_db(held, SIGNAL_BIN), held


def main():
    setting = environment()
    folder = Path(setting["SIGNOFF_DIR"])
    source = core_source(setting["SIGNOFF_NETLIST"])

    simulate("ota", folder, setting, ["out_fs_mv"])
    simulate("loop", folder, setting, ["hold_uv", "az_input_uv", "az_gain"])
    simulate("settle", folder, setting, [])
    fitted = fit(folder, setting)

    latch = latch_from(fitted)
    fitted["noise_uv"] = 1e6 * latch.noise_total
    fitted["settle_model_ns"] = 1e9 * model_settling(latch)
    fitted["settle_diff_pct"] = 100 * abs(fitted["settle_model_ns"] - fitted["settle_tran_ns"]) / fitted["settle_tran_ns"]
    fitted["sndr_db"], held = long_record(latch)
    frequency, power = measure.spectrum_dbfs(held, latch.gain * FULL_SCALE, SAMPLE_RATE)
    np.savetxt(folder / "spectrum.txt", np.column_stack([frequency, power]), fmt="%.6e")
    fitted["settle_extracted"] = 1 if source == "extracted" else 0

    print(f"transistor settling run: {source} vesal_core, vesal_bias and vesal_phases from their schematics")
    for name in ("settle_diff_pct", "sndr_db", "bgbw_mhz", "settle_tran_ns", "settle_model_ns",
                 "settle_extracted", "gain_db", "gain_fs_db", "gbw_mhz", "ugf_ota_mhz", "beta",
                 "pm_deg", "ugf_mhz", "pole2_mhz", "slew_v_per_us", "offset_mv", "bgbw_az_mhz",
                 "beta_az", "pm_az_deg", "ugf_az_mhz", "pole2_az_mhz", "memory_ppm", "hold_uv",
                 "az_uv", "cf_uv", "noise_uv"):
        if math.isfinite(fitted[name]):
            print(f"{name} = {fitted[name]:.6g}")
        else:
            print(f"{name} is infinite: the loop has at least 90 degrees of margin and is fitted as one pole")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
