"""Rising edge of a logic waveform"""

import numpy as np

from meas import settle


class EdgeError(Exception):
    """A logic waveform without exactly one clean rising edge."""


def rise_time(time, value, tail, fraction=0.5, least_high=0.5):
    """Time of the one crossing of fraction of the final level, from low to high.

    The final level is the mean of the last tail seconds and must be at least
    least_high. The record must start below the crossing level and cross it
    exactly once.
    """
    try:
        final = settle.final_value(time, value, tail)
    except settle.SettleError as error:
        raise EdgeError(str(error)) from None
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not (0 < fraction < 1):
        raise EdgeError(f"fraction must lie between 0 and 1, not {fraction}")
    if final < least_high:
        raise EdgeError(f"ends at {final:g} V, below the high level of {least_high:g} V")
    level = fraction * final

    # crossings of the level, either way
    above = value >= level
    if above[0]:
        raise EdgeError(f"starts at {value[0]:g} V, at or above the edge level of {level:g} V")
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size != 1:
        raise EdgeError(f"crosses {level:g} V {changes.size} times, expected one rising edge")

    # interpolate onto the level
    index = changes[0]
    fraction_of_step = (level - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + fraction_of_step * (time[index + 1] - time[index]))
