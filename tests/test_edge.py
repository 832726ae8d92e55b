"""Logic edge tests"""

import numpy as np
import pytest

from meas.edge import EdgeError, rise_time
from signals import ngspice_grid

HIGH = 1.8
RISE_AT = 3.2e-6
EDGE = 1e-9
TAIL = 2e-6


def ramp(time, start, width=EDGE, high=HIGH):
    return high * np.clip((time - start) / width, 0, 1)


def grid():
    # ngspice puts a time point on every corner of a source's edge
    corners = [RISE_AT + offset for offset in (0, EDGE, 90e-9, 100e-9, 200e-9)]
    corners += [1e-6, 1e-6 + EDGE, 1.1e-6, 1.1e-6 + EDGE]
    return np.union1d(ngspice_grid(0, 20e-6, 10e-9), corners)


# Known answers

@pytest.mark.parametrize("high", [1.6, 1.8, 1.95])
def test_rise_at_half_level(high):
    time = grid()
    assert rise_time(time, ramp(time, RISE_AT, high=high), TAIL) == pytest.approx(RISE_AT + EDGE / 2, abs=1e-12)


def test_slow_edge_is_interpolated():
    time = grid()
    width = 200e-9
    assert rise_time(time, ramp(time, RISE_AT, width=width), TAIL) == pytest.approx(RISE_AT + width / 2, rel=1e-6)


def test_other_fraction():
    time = grid()
    width = 100e-9
    seconds = rise_time(time, ramp(time, RISE_AT, width=width), TAIL, fraction=0.9)
    assert seconds == pytest.approx(RISE_AT + 0.9 * width, rel=1e-6)


def test_overshoot_is_one_edge():
    time = grid()
    value = ramp(time, RISE_AT) + 0.05 * np.exp(-np.maximum(time - RISE_AT, 0) / 20e-9) * (time > RISE_AT)
    assert rise_time(time, value, TAIL) == pytest.approx(RISE_AT + EDGE / 2, abs=1e-10)


# Waveforms without one rising edge

def test_falling_edge_fails():
    time = grid()
    with pytest.raises(EdgeError, match="starts at"):
        rise_time(time, HIGH - ramp(time, RISE_AT) + 0.0, TAIL, least_high=-1.0)


def test_pulse_before_the_edge_fails():
    time = grid()
    value = ramp(time, RISE_AT) + ramp(time, 1e-6) - ramp(time, 1.1e-6)
    with pytest.raises(EdgeError, match="3 times"):
        rise_time(time, value, TAIL)


def test_never_high_fails():
    time = grid()
    with pytest.raises(EdgeError, match="below the high level"):
        rise_time(time, 0.01 * np.ones(time.size), TAIL)


def test_starts_high_fails():
    time = grid()
    with pytest.raises(EdgeError, match="starts at"):
        rise_time(time, HIGH * np.ones(time.size), TAIL)


def test_short_record_fails():
    time = grid()
    with pytest.raises(EdgeError, match="longer than the record"):
        rise_time(time, ramp(time, RISE_AT), 30e-6)


def test_non_finite_sample_fails():
    time = grid()
    value = ramp(time, RISE_AT)
    value[100] = np.nan
    with pytest.raises(EdgeError, match="non-finite"):
        rise_time(time, value, TAIL)
