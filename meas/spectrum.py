"""Coherent THD of a steady tone"""

from dataclasses import dataclass

import numpy as np


class SpectrumError(Exception):
    """A record that can't give a THD figure."""


@dataclass
class Tone:
    amplitude: float
    thd_dbc: float
    harmonics_dbc: np.ndarray
    points_per_period: int


def thd(time, value, freq, periods, harmonics=9, floor_dbc=-90.0, points_per_period=None):
    """THD over harmonics 2..harmonics of the last whole periods of a record.

    floor_dbc is the accuracy asked for. Linear interpolation of a sine with a
    step h errs by up to (2*pi*freq*h)**2/8 of its amplitude, so a record whose
    largest step in the window exceeds that floor is rejected.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    _check_record(time, value)
    if not (np.isfinite(freq) and freq > 0):
        raise SpectrumError(f"tone frequency must be positive, not {freq}")
    if int(periods) != periods or periods < 1:
        raise SpectrumError(f"periods must be a whole number of at least 1, not {periods}")
    if int(harmonics) != harmonics or harmonics < 2:
        raise SpectrumError(f"harmonics must be a whole number of at least 2, not {harmonics}")
    periods = int(periods)
    harmonics = int(harmonics)

    # window of the last whole periods
    period = 1.0 / freq
    stop = time[-1]
    start = stop - periods * period
    if start < time[0] - 1e-9 * period:
        held = (stop - time[0]) / period
        raise SpectrumError(f"record holds {held:.3f} periods, {periods} asked for")
    start = max(start, time[0])

    # step size against the accuracy asked for
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    steps = np.diff(time[first:])
    largest = steps.max()
    error = (2 * np.pi * freq * largest) ** 2 / 8
    limit = 10 ** (floor_dbc / 20)
    if error > limit:
        needed = np.sqrt(8 * limit) / (2 * np.pi * freq)
        raise SpectrumError(
            f"largest time step {largest:.3g} s is too coarse for a {floor_dbc:g} dBc floor "
            f"at {freq:g} Hz (needs {needed:.3g} s or less)")

    # uniform grid with a whole number of points per period
    if points_per_period is None:
        held = (time.size - first) / periods
        points_per_period = int(2 ** np.ceil(np.log2(max(2 * held, 4 * (harmonics + 1), 64))))
        points_per_period = min(points_per_period, 2 ** 16)
    points_per_period = int(points_per_period)
    if points_per_period < 4:
        raise SpectrumError(f"points_per_period must be at least 4, not {points_per_period}")
    total = periods * points_per_period
    grid = start + (stop - start) * np.arange(total) / total
    samples = np.interp(grid, time, value)

    # coherent FFT, no window
    spectrum = np.fft.rfft(samples) * 2 / total
    fundamental = abs(spectrum[periods])
    alternating = np.sum(abs(spectrum[1:]) ** 2)
    if fundamental == 0 or fundamental ** 2 < 0.5 * alternating:
        share = 0.0 if alternating == 0 else fundamental ** 2 / alternating
        raise SpectrumError(
            f"no tone at {freq:g} Hz (the fundamental holds {100 * share:.1f}% of the AC power)")

    # harmonics below Nyquist
    orders = [k for k in range(2, harmonics + 1) if k * periods < total // 2]
    if not orders:
        raise SpectrumError("no harmonic lies below Nyquist")
    power = np.array([abs(spectrum[k * periods]) ** 2 for k in orders]) / fundamental ** 2
    tiny = np.finfo(float).tiny
    harmonics_dbc = 10 * np.log10(np.maximum(power, tiny))
    thd_dbc = 10 * np.log10(max(power.sum(), tiny))
    return Tone(float(fundamental), float(thd_dbc), harmonics_dbc, points_per_period)


def worst_thd(figures):
    """Largest THD in dBc (the least negative) of several runs."""
    values = np.asarray(list(figures), dtype=float)
    if values.size == 0:
        raise SpectrumError("no THD figures to pick from")
    if not np.all(np.isfinite(values)):
        raise SpectrumError(f"THD figures must be finite, got {values.tolist()}")
    return float(values.max())


def _check_record(time, value):
    if time.ndim != 1 or value.ndim != 1 or time.size != value.size:
        raise SpectrumError(f"time and value must be 1-D and of one length ({time.shape}, {value.shape})")
    if time.size < 2:
        raise SpectrumError("record holds fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SpectrumError("record holds a non-finite sample")
    if np.any(np.diff(time) < 0):
        raise SpectrumError("time must not decrease")
    if time[-1] <= time[0]:
        raise SpectrumError("record spans no time")
