"""Measurements on simulated and modelled waveforms, and the fits of the latch model."""

import math
import re
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error\b|.*\baborted\b|.*timestep too small|.*singular matrix)", re.IGNORECASE)


class MeasurementError(Exception):
    """A simulation output that cannot be read, or a figure that cannot be taken."""


# simulator output

def read_figures(log_path, names):
    """Return the named "name = number" figures of an ngspice log, each finite."""
    path = Path(log_path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no simulation log")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if FAILURE.match(line):
            raise MeasurementError(f"{path}:{number}: the simulation failed: {line.strip()}")
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path}:{number}: {match.group(1)} is not a number: {match.group(2)}") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: {match.group(1)} is not finite: {value}")
            figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: no figure {', '.join(missing)} in the simulation log")
    return figures


def read_table(path, vectors, complex_values=False):
    """Read an ngspice wrdata file of the given number of vectors.

    Returns the scale and one array a vector. wrdata writes the scale before
    every vector, and a real and an imaginary column for complex vectors.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no simulation output")
    width = 3 if complex_values else 2
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(row) != width * vectors:
            raise MeasurementError(f"{path}:{number}: {len(row)} columns, expected {width * vectors}")
        rows.append(row)
    if len(rows) < 4:
        raise MeasurementError(f"{path}: {len(rows)} rows, too short to measure")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds a value that is not finite")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: the scale does not rise")
    columns = []
    for index in range(vectors):
        first = index * width + 1
        if complex_values:
            columns.append(data[:, first] + 1j * data[:, first + 1])
        else:
            columns.append(data[:, first])
    return scale, columns


# frequency responses

def crossover(freq, gain):
    """First frequency where the magnitude of a loop or open-loop gain falls through 1."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError("the gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasurementError("the gain never falls through 1")
    i = below[0]
    log_f = np.log10(freq[i - 1:i + 1])
    log_m = np.log10(magnitude[i - 1:i + 1])
    return 10 ** np.interp(0.0, log_m[::-1], log_f[::-1])


def phase_margin(freq, loop):
    """Phase margin in degrees of a loop gain that is negative feedback at its low end."""
    # An integrator sits at -90 degrees, so allow a little past it.
    if abs(np.degrees(np.angle(loop[0]))) > 100:
        raise MeasurementError("the loop is positive feedback at its low end")
    fc = crossover(freq, loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return 180.0 + np.interp(np.log10(fc), np.log10(freq), phase)


def unity_product(freq, gain, at=1e6):
    """Asymptotic unity-gain frequency f*|gain(f)| of a one-pole stretch at `at`.

    The local slope must be within 2 dB/decade of -20, or the product would
    not be a gain-bandwidth product.
    """
    if not freq[0] < at < freq[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep")
    log_f = np.log10(freq)
    log_m = np.log10(np.abs(gain))
    magnitude = 10 ** np.interp(np.log10(at), log_f, log_m)
    slope = 20 * np.gradient(log_m, log_f)
    local = np.interp(np.log10(at), log_f, slope)
    if abs(local + 20) > 2:
        raise MeasurementError(f"the gain falls at {local:.1f} dB/decade at {at:g} Hz, not as one pole")
    return at * magnitude


def low_frequency_gain_db(gain):
    return 20 * math.log10(abs(gain[0]))


def second_pole(unity_hz, margin_deg):
    """Second pole of the two-pole loop w_u/(s(1 + s/p2)) with the given phase margin.

    A margin of 90 degrees or more, where the nulling zero outweighs the
    second pole, is a one-pole loop, and the pole is infinite.
    """
    if margin_deg <= 0:
        raise MeasurementError(f"a loop with {margin_deg:.1f} degrees of margin does not settle")
    if margin_deg >= 90:
        return math.inf
    ratio = math.tan(math.radians(90 - margin_deg))
    crossing = unity_hz / math.sqrt(1 + ratio ** 2)
    return crossing / ratio


# transients

def crossings(t, v, level, rising):
    """Interpolated times where v crosses level in one direction."""
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def slew_rate(t, v, low, high):
    """Worst slope of the complete transits of v through the band [low, high].

    A transit runs from one edge of the band to the other without turning
    back. Both a rising and a falling transit must be present.
    """
    events = []
    for level, rising in ((low, True), (high, True), (low, False), (high, False)):
        events += [(time, level, rising) for time in crossings(t, v, level, rising)]
    events.sort()
    slopes = {True: [], False: []}
    for (t1, level1, rising1), (t2, level2, rising2) in zip(events, events[1:]):
        if rising1 == rising2 and (level1, level2) == ((low, high) if rising1 else (high, low)):
            slopes[rising1].append((high - low) / (t2 - t1))
    if not slopes[True] or not slopes[False]:
        raise MeasurementError("the step response does not cross the band both ways")
    return min(min(slopes[True]), min(slopes[False]))


def value_at(t, v, at):
    if not t[0] <= at <= t[-1]:
        raise MeasurementError(f"no waveform at {at * 1e9:.1f} ns")
    return float(np.interp(at, t, v))


def settling_time(t, v, start, end, final, tolerance):
    """Time from start until v stays within tolerance of final, up to end."""
    if not t[0] <= start < end <= t[-1]:
        raise MeasurementError(f"the waveform does not cover {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    inside = (t > start) & (t < end)
    window = np.concatenate(([start], t[inside], [end]))
    v = np.interp(window, t, v)
    t = window
    outside = np.abs(v - final) > tolerance
    if outside[-1]:
        raise MeasurementError("the waveform never settles within the tolerance")
    if not outside.any():
        return 0.0
    i = np.nonzero(outside)[0][-1]
    d1, d2 = abs(v[i] - final), abs(v[i + 1] - final)
    crossing = t[i] + (d1 - tolerance) / (d1 - d2) * (t[i + 1] - t[i])
    return crossing - start


def hold_start(t, phase, level, after):
    """First rising crossing of the hold phase's control through level after a time."""
    times = crossings(t, phase, level, True)
    times = times[times > after]
    if len(times) == 0:
        raise MeasurementError(f"no hold phase starts after {after * 1e9:.1f} ns")
    return times[0]


# spectra

def sndr_db(samples, signal_bin):
    """SNDR of a coherently sampled sine, all bins but DC and the signal's."""
    samples = np.asarray(samples, dtype=float)
    n = len(samples)
    if n < 16 or n % 2:
        raise MeasurementError(f"{n} samples, an even record of at least 16 is needed")
    if not 0 < signal_bin < n // 2:
        raise MeasurementError(f"bin {signal_bin} is not between DC and Nyquist")
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:n // 2] *= 2
    if int(np.argmax(power[1:])) + 1 != signal_bin:
        raise MeasurementError(f"the largest tone is not in bin {signal_bin}")
    rest = power[1:].sum() - power[signal_bin]
    if rest <= 0:
        raise MeasurementError("the record holds no noise or distortion to measure")
    return 10 * math.log10(power[signal_bin] / rest)


def spectrum_dbfs(samples, full_scale, sample_rate):
    """One-sided power spectrum, in dB against a full-scale sine, with the frequency of each bin."""
    samples = np.asarray(samples, dtype=float)
    n = len(samples)
    if n < 16 or n % 2:
        raise MeasurementError(f"{n} samples, an even record of at least 16 is needed")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[1:n // 2] *= 2
    reference = (full_scale * n / 2) ** 2 * 2
    frequency = np.arange(len(power)) * sample_rate / n
    return frequency[1:], 10 * np.log10(np.maximum(power[1:], 1e-30) / reference)


# noise

def ktc_uv(capacitance, kelvin):
    """Differential kT/C of two capacitors reset independently, in uV rms."""
    return 1e6 * math.sqrt(2 * BOLTZMANN * kelvin / capacitance)


def total_uv(*terms):
    return math.sqrt(sum(term ** 2 for term in terms))
