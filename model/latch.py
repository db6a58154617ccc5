"""Behavioural model of the latch, in differential volts at the output."""

import math
from dataclasses import dataclass

import numpy as np


@dataclass
class Latch:
    dc_gain: float
    dc_gain_fs: float
    beta: float
    unity_hz: float
    pole2_hz: float
    slew: float
    offset: float
    memory: float
    noise_hold: float
    noise_az: float
    noise_cf: float
    gain: float = 0.5
    full_scale: float = 0.4
    hold_time: float = 45e-9
    step: float = 10e-12

    def open_loop_gain(self, out):
        """Falls from dc_gain at mid-scale to dc_gain_fs at a full-scale output."""
        share = (np.asarray(out) / self.full_scale) ** 2
        return 1 / (1 / self.dc_gain + (1 / self.dc_gain_fs - 1 / self.dc_gain) * share)

    def static_output(self, sample):
        """Charge moved onto Cf with the finite loop gain: Cs/Cf * Vs / (1 + 1/(A*beta))."""
        ideal = self.gain * np.asarray(sample, dtype=float)
        out = ideal
        for _ in range(4):
            out = ideal / (1 + 1 / (self.open_loop_gain(out) * self.beta))
        return out

    def hold_response(self, target, duration, record=False):
        """Output from zero towards target through the hold phase.

        A slewing integrator (beta*GBW, clipped at the slew rate) followed by
        the loop's second pole, integrated by fourth-order Runge-Kutta. With
        an infinite second pole the output is the integrator.
        """
        unity = 2 * math.pi * self.unity_hz
        pole = 2 * math.pi * self.pole2_hz
        target = np.asarray(target, dtype=float)
        inner = np.zeros_like(target)
        out = np.zeros_like(target)
        limit = min(self.step, 0.5 / unity, 0.5 / pole if math.isfinite(pole) else math.inf)
        steps = int(math.ceil(duration / limit))
        h = duration / steps

        def rates(inner, out):
            slope = np.clip(unity * (target - out), -self.slew, self.slew)
            if math.isinf(pole):
                return slope, slope
            return slope, pole * (inner - out)

        trace = [out.copy()] if record else None
        for _ in range(steps):
            k1 = rates(inner, out)
            k2 = rates(inner + h / 2 * k1[0], out + h / 2 * k1[1])
            k3 = rates(inner + h / 2 * k2[0], out + h / 2 * k2[1])
            k4 = rates(inner + h * k3[0], out + h * k3[1])
            inner = inner + h / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
            out = out + h / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
            if record:
                trace.append(out.copy())
        if record:
            return np.linspace(0, duration, steps + 1), np.array(trace)
        return out

    def held(self, samples, rng):
        """Held outputs of a record of samples, as the ADC reads them."""
        settled = self.hold_response(self.static_output(samples), self.hold_time)
        noise = rng.normal(0.0, self.noise_total, len(settled))
        out = np.empty_like(settled)
        previous = 0.0
        for index, value in enumerate(settled):
            previous = value + self.memory * previous + self.offset + noise[index]
            out[index] = previous
        return out

    @property
    def noise_total(self):
        return math.sqrt(self.noise_hold ** 2 + self.noise_az ** 2 + self.noise_cf ** 2)


def linear_residue(unity_hz, pole2_hz, duration, step=10e-12):
    """Error left by a two-pole loop of a unit step after a time, without slewing."""
    loop = Latch(dc_gain=1e12, dc_gain_fs=1e12, beta=1.0, unity_hz=unity_hz, pole2_hz=pole2_hz,
                 slew=math.inf, offset=0.0, memory=0.0, noise_hold=0.0, noise_az=0.0,
                 noise_cf=0.0, gain=1.0, step=step)
    return 1.0 - float(loop.hold_response(np.array([1.0]), duration)[0])


def memory_fraction(beta_az, unity_az_hz, pole2_az_hz, az_gain, az_time):
    """Share of the last held output that the next one keeps.

    Closing the auto-zero loop kicks the OTA inputs by beta_az times the step
    of the output. What the loop has not removed by the end of P1 stays on
    Cin and reaches the next held output with the hold phase's gain.
    """
    return beta_az * az_gain * linear_residue(unity_az_hz, pole2_az_hz, az_time)
