"""Block parameters for the channel model, fitted to the csa's and the shaper's transient responses."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares


class WaveformError(ValueError):
    pass


class FitError(RuntimeError):
    pass


# Waveform file
#
# As written by ngspice's wrdata with wr_singlescale and wr_vecnames set: a header line of vector
# names, then one time point a line, time first, then one column a vector. Time must increase.

def read_waveform(path, columns):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: waveform file not found")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")
    header = lines[0]
    if len(header) != columns + 1:
        raise WaveformError(f"{path}: expected a header of {columns + 1} names, found {header}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != columns + 1:
            raise WaveformError(f"{path}:{number}: expected {columns + 1} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {' '.join(fields)!r}") from None
    data = np.array(rows)
    if len(data) < 10:
        raise WaveformError(f"{path}: only {len(data)} points")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return data


# Responses
#
# Each response is a sum of exponentials exp(p t) with residues r, driven by an input that arrives
# as a linear edge of width edge starting at t = 0: a charge spread evenly over the edge (csa), or a
# step that ramps over it (shaper, whose step response is itself such a sum).

def edge_response(time, poles, residues, edge):
    time = np.asarray(time, dtype=float)
    result = np.zeros_like(time)
    inside = (time > 0) & (time < edge)
    after = time >= edge
    for pole, residue in zip(poles, residues):
        result[inside] += residue * np.expm1(pole * time[inside]) / (pole * edge)
        result[after] += residue * np.exp(pole * time[after]) * (-np.expm1(-pole * edge)) / (pole * edge)
    return result


def csa_response(time, charge_gain, tau_decay, tau_rise, charge, edge):
    """Output change of the csa for a charge that arrives over the edge; negative for positive charge."""
    scale = -charge_gain * charge * tau_decay / (tau_decay - tau_rise)
    return edge_response(time, [-1 / tau_decay, -1 / tau_rise], [scale, -scale], edge)


def shaper_response(time, gain, tau_zero, tau_pole, tau_stage1, tau_stage2, tau_copy, step, edge):
    """SHP - SHN for a step of the csa output: -gain (tp/tz)(1 + s tz)/(1 + s tp), two poles, copy's high-pass."""
    taus = _distinct([tau_pole, tau_stage1, tau_stage2, tau_copy])
    scale = -gain * step * tau_pole * tau_copy / tau_zero
    poles, residues = [], []
    for index, tau in enumerate(taus):
        pole = -1 / tau
        others = np.prod([1 + pole * other for position, other in enumerate(taus) if position != index])
        poles.append(pole)
        residues.append(scale * (1 + pole * tau_zero) / (tau * others))
    return edge_response(time, poles, residues, edge)


def _distinct(taus):
    """Poles nudged 0.1 % apart, since the residues below assume simple poles."""
    result = []
    for tau in taus:
        while any(abs(tau - other) < 1e-3 * other for other in result):
            tau *= 1.001
        result.append(tau)
    return result


# Fits

@dataclass
class CsaFit:
    charge_gain: float      # V/C
    tau_decay: float        # s
    tau_rise: float         # s
    rms_error: float        # V

    @property
    def gain_mv_fc(self):
        return self.charge_gain * 1e-12


@dataclass
class ShaperFit:
    gain: float
    tau_zero: float
    tau_pole: float
    tau_stage1: float
    tau_stage2: float
    tau_copy: float
    rms_error: float        # V


def _window(data, start, stop, steps):
    """Resampled on a grid that is dense over the pulse and sparse on its tail."""
    time, value = data[:, 0], data[:, 1]
    if time[0] > start or time[-1] < stop:
        raise WaveformError(f"waveform covers {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")
    grid = np.unique(np.concatenate([np.linspace(start, stop, steps[0]),
                                     np.linspace(start, start + (stop - start) * 0.15, steps[1])]))
    return grid, np.interp(grid, time, value)


def fit_csa(data, charge, start, edge, stop):
    """Charge gain, decay and rise of the csa from its output around an injection at start."""
    if not charge > 0:
        raise FitError(f"injected charge must be positive, got {charge:g} C")
    time, value = data[:, 0], data[:, 1]
    baseline = np.interp(start - 1e-9, time, value)
    grid, sampled = _window(data, start, stop, (400, 600))
    change = sampled - baseline
    extreme = change[np.argmax(np.abs(change))]
    if extreme >= 0:
        raise FitError("the csa output did not move down for a positive charge")

    def residual(log_params):
        gain, decay, rise = np.exp(log_params)
        return csa_response(grid - start, gain, decay, rise, charge, edge) - change

    guess_gain = -extreme / charge
    guess_decay = _decay_guess(grid - start, change)
    guess = np.log([guess_gain, guess_decay, guess_decay / 50])
    solution = least_squares(residual, guess, x_scale=1.0, method="lm", max_nfev=4000)
    if not solution.success:
        raise FitError(f"csa fit did not converge: {solution.message}")
    gain, decay, rise = np.exp(solution.x)
    if rise > decay:
        gain, decay, rise = gain * rise / decay, rise, decay
    rms = float(np.sqrt(np.mean(solution.fun ** 2)))
    return CsaFit(float(gain), float(decay), float(rise), rms)


def _decay_guess(time, change):
    peak = np.argmax(np.abs(change))
    level = np.abs(change[peak])
    later = np.nonzero((np.arange(len(change)) > peak) & (np.abs(change) < level / math.e))[0]
    if len(later) == 0:
        raise FitError("the csa output does not decay within the window")
    return max(float(time[later[0]] - time[peak]), 1e-9)


def fit_shaper(data, step, start, edge, stop):
    """Midband gain and time constants of the shaper from its response to a step at its input."""
    if step == 0:
        raise FitError("input step is zero")
    time, value = data[:, 0], data[:, 1]
    baseline = np.interp(start - 1e-9, time, value)
    grid, sampled = _window(data, start, stop, (800, 1200))
    change = sampled - baseline
    peak_index = np.argmax(np.abs(change))
    peak = change[peak_index]
    if peak * step >= 0:
        raise FitError("the shaper output did not move against its input step")
    peak_time = grid[peak_index] - start

    def unpack(log_params):
        gain, tau_zero, tau_pole, tau_stage1, ratio, tau_copy = np.exp(log_params)
        return gain, tau_zero, tau_pole, tau_stage1, tau_stage1 * ratio / (1 + ratio), tau_copy

    def residual(log_params):
        return shaper_response(grid - start, *unpack(log_params), step, edge) - change

    # CR-RC peak near 1/e of the midband, peaking time near the sum of its time constants
    guess_gain = -peak / step * math.e
    guess = np.log([guess_gain, 110e-9, peak_time / 2, peak_time / 4, 1.0, 1.3e-6])
    solution = least_squares(residual, guess, method="lm", max_nfev=8000)
    if not solution.success:
        raise FitError(f"shaper fit did not converge: {solution.message}")
    gain, tau_zero, tau_pole, tau_stage1, tau_stage2, tau_copy = unpack(solution.x)

    # The three fast poles are interchangeable in the response, which holds gain times tau_pole.
    # The largest is taken as the CR's, so the midband gain is defined the same way at every corner.
    product = gain * tau_pole
    tau_pole, tau_stage1, tau_stage2 = sorted((tau_pole, tau_stage1, tau_stage2), reverse=True)
    gain = product / tau_pole
    rms = float(np.sqrt(np.mean(solution.fun ** 2)))
    return ShaperFit(float(gain), float(tau_zero), float(tau_pole), float(tau_stage1), float(tau_stage2),
                     float(tau_copy), rms)


def pulse_gain(time, value, charge, start, stop):
    """Peak change over the charge, the way the pulse bench measures it."""
    baseline = np.interp(start - 1e-9, time, value)
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise WaveformError("no points in the pulse window")
    return float(np.max(value[window]) - baseline) / charge
