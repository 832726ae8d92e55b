"""Settling time into a relative band"""

import numpy as np


class SettleError(Exception):
    """A record that can't give a settling time."""


def final_value(time, value, tail, after=None):
    """Time-weighted mean of the last `tail` seconds of a record."""
    time, value = _check_record(time, value)
    if not (np.isfinite(tail) and tail > 0):
        raise SettleError(f"tail must be positive, not {tail}")
    start = time[-1] - tail
    if start < time[0]:
        raise SettleError(f"tail of {tail:g} s is longer than the record ({time[-1] - time[0]:g} s)")
    if after is not None and start < after:
        raise SettleError(f"tail starts at {start:g} s, before the event at {after:g} s")

    # trapezoid mean over the tail
    inside = time > start
    span = np.concatenate(([start], time[inside]))
    level = np.concatenate(([np.interp(start, time, value)], value[inside]))
    if span.size < 2:
        raise SettleError("tail holds no samples")
    area = np.sum(np.diff(span) * (level[1:] + level[:-1]) / 2)
    return float(area / tail)


def settling_time(time, value, t0, band, final=None, tail=None):
    """Time after t0 of the last exit from final*(1 +- band).

    Give the final value, or tail to take it as the mean of the last tail
    seconds. The record must end inside the band.
    """
    time, value = _check_record(time, value)
    if not (np.isfinite(band) and 0 < band < 1):
        raise SettleError(f"band must lie between 0 and 1, not {band}")
    if (final is None) == (tail is None):
        raise SettleError("give either the final value or the tail length")
    if final is None:
        final = final_value(time, value, tail, after=t0)
    if not np.isfinite(final) or final == 0:
        raise SettleError(f"final value {final} gives no relative band")
    width = band * abs(final)

    # samples from the event on
    after = time >= t0
    if not np.any(time > t0):
        raise SettleError(f"record holds no samples after t0 = {t0:g} s")
    error = value - final
    outside = np.abs(error) > width
    if outside[-1]:
        raise SettleError(
            f"record ends outside the band ({value[-1]:g} against {final:g} +- {width:g})")
    if not np.any(after & ~outside):
        raise SettleError("record never enters the band")

    # last exit, interpolated onto the band edge
    late = np.nonzero(after & outside)[0]
    if late.size == 0:
        return 0.0
    last = late[-1]
    edge = final + np.sign(error[last]) * width
    fraction = (edge - value[last]) / (value[last + 1] - value[last])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(max(crossing - t0, 0.0))


def _check_record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1 or time.size != value.size:
        raise SettleError(f"time and value must be 1-D and of one length ({time.shape}, {value.shape})")
    if time.size < 2:
        raise SettleError("record holds fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SettleError("record holds a non-finite sample")
    if np.any(np.diff(time) < 0):
        raise SettleError("time must not decrease")
    return time, value
