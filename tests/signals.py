"""Test signals shared by the measurement tests"""

import numpy as np

FREQ = 50e3
PERIOD = 1 / FREQ
AMPLITUDE = 0.8
SECOND_DBC = -46.0
THIRD_DBC = -52.0
KNOWN_DBC = 10 * np.log10(10 ** (SECOND_DBC / 10) + 10 ** (THIRD_DBC / 10))


def ngspice_grid(start, stop, step, seed=1):
    """Time points as a transient run writes them, steps drawn between 0.3 and 1 of step."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.0, int(2 * (stop - start) / step) + 2)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop - 0.1 * step]
    return np.append(time, stop)
