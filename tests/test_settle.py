"""Settling time tests"""

import numpy as np
import pytest

from meas.settle import SettleError, final_value, settling_time
from signals import ngspice_grid

T0 = 2e-6
TAU = 1e-6
STEP = 5e-9
RING_HZ = 1e6
RING_EXIT = 3.1e-6


def first_order(time, final=1.0):
    rise = np.where(time > T0, 1 - np.exp(-(time - T0) / TAU), 0.0)
    return final * rise


def ring_decay(band):
    """Decay time that puts the last exit from the band at RING_EXIT after T0.

    The exit follows the peak at 3 us, where the envelope is still above the
    band. The next peak must already lie inside it.
    """
    cosine = abs(np.cos(2 * np.pi * RING_HZ * RING_EXIT))
    decay = -RING_EXIT / np.log(band / cosine)
    assert np.exp(-(RING_EXIT + 0.4e-6) / decay) < band
    return decay


def ring(time, band, sign, final=1.0):
    # sign -1 leaves through the lower edge, +1 through the upper edge
    since = np.maximum(time - T0, 0)
    swing = np.exp(-since / ring_decay(band)) * np.cos(2 * np.pi * RING_HZ * since)
    return np.where(time > T0, final * (1 + sign * swing), 0.0)


# Known answers

@pytest.mark.parametrize("final", [1.0, -0.7, 2.5])
def test_first_order_given_final(final):
    time = ngspice_grid(0, 30e-6, STEP)
    seconds = settling_time(time, first_order(time, final), T0, 0.01, final=final)
    assert seconds == pytest.approx(TAU * np.log(100), rel=1e-4)


@pytest.mark.parametrize("band", [0.001, 0.05])
def test_first_order_other_bands(band):
    time = ngspice_grid(0, 30e-6, STEP)
    seconds = settling_time(time, first_order(time), T0, band, final=1.0)
    assert seconds == pytest.approx(TAU * np.log(1 / band), rel=1e-4)


def test_first_order_from_tail():
    time = ngspice_grid(0, 30e-6, STEP)
    value = first_order(time, 1.2)
    assert final_value(time, value, 10e-6) == pytest.approx(1.2, rel=1e-7)
    seconds = settling_time(time, value, T0, 0.01, tail=10e-6)
    assert seconds == pytest.approx(TAU * np.log(100), rel=1e-4)


@pytest.mark.parametrize("sign", [-1, 1], ids=["lower_edge", "upper_edge"])
@pytest.mark.parametrize("final", [1.0, -0.5])
def test_ring_last_exit(sign, final):
    time = ngspice_grid(0, 12e-6, STEP)
    value = ring(time, 0.01, sign, final)
    assert settling_time(time, value, T0, 0.01, final=final) == pytest.approx(RING_EXIT, abs=1e-9)


@pytest.mark.parametrize("sign", [-1, 1], ids=["lower_edge", "upper_edge"])
def test_ring_from_tail(sign):
    time = ngspice_grid(0, 12e-6, STEP)
    value = ring(time, 0.01, sign)
    assert settling_time(time, value, T0, 0.01, tail=4e-6) == pytest.approx(RING_EXIT, abs=2e-9)


def test_final_value_of_a_known_ramp():
    time = ngspice_grid(0, 10e-6, STEP)
    assert final_value(time, 1e5 * time, 2e-6) == pytest.approx(1e5 * 9e-6, rel=1e-9)


def test_already_inside():
    time = ngspice_grid(0, 10e-6, STEP)
    assert settling_time(time, np.full(time.size, 1.001), T0, 0.01, final=1.0) == 0.0


# Records that can't give a figure

def test_ends_outside_the_band():
    time = ngspice_grid(0, 5e-6, STEP)
    with pytest.raises(SettleError, match="ends outside the band"):
        settling_time(time, first_order(time), T0, 0.01, final=1.0)


def test_tail_longer_than_record():
    time = ngspice_grid(0, 10e-6, STEP)
    with pytest.raises(SettleError, match="longer than the record"):
        settling_time(time, first_order(time), T0, 0.01, tail=12e-6)


def test_tail_reaching_before_the_event():
    time = ngspice_grid(0, 10e-6, STEP)
    with pytest.raises(SettleError, match="before the event"):
        settling_time(time, first_order(time), T0, 0.01, tail=9e-6)


@pytest.mark.parametrize("band", [0, 1, -0.01, 1.5, np.nan, np.inf])
def test_band_out_of_range(band):
    time = ngspice_grid(0, 30e-6, STEP)
    with pytest.raises(SettleError, match="band must lie between 0 and 1"):
        settling_time(time, first_order(time), T0, band, final=1.0)


def test_final_and_tail_both_or_neither():
    time = ngspice_grid(0, 30e-6, STEP)
    with pytest.raises(SettleError, match="either the final value or the tail"):
        settling_time(time, first_order(time), T0, 0.01)
    with pytest.raises(SettleError, match="either the final value or the tail"):
        settling_time(time, first_order(time), T0, 0.01, final=1.0, tail=5e-6)


@pytest.mark.parametrize("final", [0.0, np.nan])
def test_final_gives_no_band(final):
    time = ngspice_grid(0, 30e-6, STEP)
    with pytest.raises(SettleError, match="no relative band"):
        settling_time(time, first_order(time), T0, 0.01, final=final)


def test_no_samples_after_t0():
    time = ngspice_grid(0, 10e-6, STEP)
    with pytest.raises(SettleError, match="no samples after"):
        settling_time(time, np.ones(time.size), 10e-6, 0.01, final=1.0)


@pytest.mark.parametrize("vector", ["time", "value"])
def test_non_finite(vector):
    time = ngspice_grid(0, 30e-6, STEP)
    value = first_order(time)
    (time if vector == "time" else value)[500] = np.nan
    with pytest.raises(SettleError, match="non-finite"):
        settling_time(time, value, T0, 0.01, final=1.0)


def test_decreasing_time():
    time = ngspice_grid(0, 30e-6, STEP)
    time[300], time[301] = time[301], time[300]
    with pytest.raises(SettleError, match="must not decrease"):
        settling_time(time, first_order(time), T0, 0.01, final=1.0)
