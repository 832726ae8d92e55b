"""THD measurement tests"""

import numpy as np
import pytest

from meas.spectrum import SpectrumError, thd, worst_thd
from signals import AMPLITUDE, FREQ, KNOWN_DBC, PERIOD, SECOND_DBC, THIRD_DBC, ngspice_grid


def distorted(time, second=SECOND_DBC, third=THIRD_DBC, offset=0.1):
    phase = 2 * np.pi * FREQ * time
    return (offset + AMPLITUDE * np.sin(phase)
            + AMPLITUDE * 10 ** (second / 20) * np.cos(2 * phase + 0.4)
            + AMPLITUDE * 10 ** (third / 20) * np.sin(3 * phase - 1.1))


# Known tones

def test_known_harmonics():
    time = ngspice_grid(60e-6, 141e-6, PERIOD / 1000)
    tone = thd(time, distorted(time), FREQ, 4)
    assert tone.amplitude == pytest.approx(AMPLITUDE, rel=1e-4)
    assert tone.thd_dbc == pytest.approx(KNOWN_DBC, abs=0.05)
    assert tone.harmonics_dbc[0] == pytest.approx(SECOND_DBC, abs=0.05)
    assert tone.harmonics_dbc[1] == pytest.approx(THIRD_DBC, abs=0.05)
    assert np.all(tone.harmonics_dbc[2:] < -95)
    assert len(tone.harmonics_dbc) == 8


def test_factor_two_in_one_harmonic_is_seen():
    time = ngspice_grid(60e-6, 141e-6, PERIOD / 1000)
    doubled = thd(time, distorted(time, third=THIRD_DBC + 20 * np.log10(2)), FREQ, 4)
    assert abs(doubled.thd_dbc - KNOWN_DBC) > 1.0


@pytest.mark.parametrize("flip", ["second", "third"])
def test_harmonic_sign_does_not_matter(flip):
    time = ngspice_grid(60e-6, 141e-6, PERIOD / 1000)
    phase = 2 * np.pi * FREQ * time
    second = AMPLITUDE * 10 ** (SECOND_DBC / 20) * np.cos(2 * phase + 0.4)
    third = AMPLITUDE * 10 ** (THIRD_DBC / 20) * np.sin(3 * phase - 1.1)
    if flip == "second":
        second = -second
    else:
        third = -third
    tone = thd(time, AMPLITUDE * np.sin(phase) + second + third, FREQ, 4)
    assert tone.thd_dbc == pytest.approx(KNOWN_DBC, abs=0.05)
    assert tone.amplitude == pytest.approx(AMPLITUDE, rel=1e-4)


@pytest.mark.parametrize("amplitude", [0.2, 0.4, 1.6])
def test_fundamental_amplitude(amplitude):
    time = ngspice_grid(0, 5 * PERIOD, PERIOD / 1000, seed=3)
    tone = thd(time, amplitude * np.cos(2 * np.pi * FREQ * time), FREQ, 5)
    assert tone.amplitude == pytest.approx(amplitude, rel=1e-4)
    assert tone.thd_dbc < -95


def test_pure_sine_on_uniform_grid():
    time = np.linspace(0, 10 * PERIOD, 10001)
    tone = thd(time, AMPLITUDE * np.sin(2 * np.pi * FREQ * time), FREQ, 8)
    assert tone.amplitude == pytest.approx(AMPLITUDE, rel=1e-5)
    assert tone.thd_dbc < -100


def test_window_is_the_last_periods():
    # start with a distorted settling stretch that the window must leave out
    time = ngspice_grid(0, 6 * PERIOD, PERIOD / 1000, seed=5)
    value = distorted(time)
    early = time < 2 * PERIOD
    value[early] += 0.3 * np.sin(4 * np.pi * FREQ * time[early])
    tone = thd(time, value, FREQ, 4)
    assert tone.thd_dbc == pytest.approx(KNOWN_DBC, abs=0.05)


# Records that can't give a figure

def test_too_few_periods():
    time = ngspice_grid(0, 3.5 * PERIOD, PERIOD / 1000)
    with pytest.raises(SpectrumError, match="holds 3.500 periods, 4 asked for"):
        thd(time, distorted(time), FREQ, 4)


@pytest.mark.parametrize("periods", [0, 2.5, -1])
def test_bad_period_count(periods):
    time = ngspice_grid(0, 4 * PERIOD, PERIOD / 1000)
    with pytest.raises(SpectrumError, match="periods must be"):
        thd(time, distorted(time), FREQ, periods)


def test_coarse_step():
    time = np.linspace(0, 4 * PERIOD, 4 * 200 + 1)
    with pytest.raises(SpectrumError, match="too coarse"):
        thd(time, distorted(time), FREQ, 4)

    # the same grid is fine for a looser floor
    tone = thd(time, distorted(time), FREQ, 4, floor_dbc=-60)
    assert tone.thd_dbc == pytest.approx(KNOWN_DBC, abs=0.1)


def test_one_coarse_step_in_the_window():
    time = ngspice_grid(0, 4 * PERIOD, PERIOD / 1000)
    middle = time.size // 2
    time = np.concatenate((time[:middle], time[middle + 20:]))
    with pytest.raises(SpectrumError, match="too coarse"):
        thd(time, distorted(time), FREQ, 4)


@pytest.mark.parametrize("shape", ["half_again", "double", "dc", "noise"])
def test_no_tone_at_the_frequency(shape):
    time = ngspice_grid(0, 4 * PERIOD, PERIOD / 1000)
    phase = 2 * np.pi * FREQ * time
    value = {
        "half_again": AMPLITUDE * np.sin(1.5 * phase),
        "double": AMPLITUDE * np.sin(2 * phase),
        "dc": np.full(time.size, 0.9),
        "noise": np.random.default_rng(7).normal(0, 0.1, time.size),
    }[shape]
    with pytest.raises(SpectrumError, match="no tone"):
        thd(time, value, FREQ, 4)


@pytest.mark.parametrize("where", ["time_nan", "time_inf", "value_nan", "value_inf"])
def test_non_finite(where):
    time = ngspice_grid(0, 4 * PERIOD, PERIOD / 1000)
    value = distorted(time)
    vector, bad = where.split("_")
    target = time if vector == "time" else value
    target[target.size // 3] = np.nan if bad == "nan" else np.inf
    with pytest.raises(SpectrumError, match="non-finite"):
        thd(time, value, FREQ, 4)


def test_decreasing_time():
    time = ngspice_grid(0, 4 * PERIOD, PERIOD / 1000)
    time[100], time[101] = time[101], time[100]
    with pytest.raises(SpectrumError, match="must not decrease"):
        thd(time, distorted(time), FREQ, 4)


@pytest.mark.parametrize("freq", [0, -FREQ, np.nan, np.inf])
def test_bad_frequency(freq):
    time = ngspice_grid(0, 4 * PERIOD, PERIOD / 1000)
    with pytest.raises(SpectrumError, match="frequency must be positive"):
        thd(time, distorted(time), freq, 4)


def test_mismatched_and_short_records():
    time = ngspice_grid(0, 4 * PERIOD, PERIOD / 1000)
    with pytest.raises(SpectrumError, match="one length"):
        thd(time, distorted(time)[:-1], FREQ, 4)
    with pytest.raises(SpectrumError, match="fewer than two"):
        thd(time[:1], distorted(time[:1]), FREQ, 4)
    with pytest.raises(SpectrumError, match="spans no time"):
        thd(np.zeros(5), np.ones(5), FREQ, 4)


# Worst of several runs

@pytest.mark.parametrize("figures", [[-62.0, -48.5], [-48.5, -62.0], [-70.0, -48.5, -55.0]])
def test_worst_thd_either_order(figures):
    assert worst_thd(figures) == -48.5


def test_worst_thd_from_generator():
    assert worst_thd(value for value in (-60.0, -51.0, -58.0)) == -51.0


@pytest.mark.parametrize("figures", [[], [-60.0, np.nan], [np.inf, -60.0], [-60.0, -np.inf]])
def test_worst_thd_bad_input(figures):
    with pytest.raises(SpectrumError):
        worst_thd(figures)
