"""Phase margin tests"""

import numpy as np
import pytest

from meas.loop import LoopError, phase_margin

DC_GAIN = 100.0
POLE_LOW = 10e3
POLE_HIGH = 2e6


def sweep(points_per_decade=40, low=100.0, high=1e9):
    decades = np.log10(high / low)
    return np.logspace(np.log10(low), np.log10(high), int(round(decades * points_per_decade)) + 1)


def two_pole(freq, gain=DC_GAIN):
    return gain / ((1 + 1j * freq / POLE_LOW) * (1 + 1j * freq / POLE_HIGH))


def two_pole_answer(gain=DC_GAIN):
    # |L| = 1 is a quadratic in f squared
    a = 1 / (POLE_LOW * POLE_HIGH) ** 2
    b = 1 / POLE_LOW ** 2 + 1 / POLE_HIGH ** 2
    c = 1 - gain ** 2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(crossover / POLE_LOW) + np.arctan(crossover / POLE_HIGH))
    return crossover, margin


def shaped_loop(freq, crossings_hz, margins_deg):
    """Loop gain with unity crossings at crossings_hz and the given margin at each.

    log|L| is a cubic in log f through the crossings. The phase is held flat
    for a tenth of a decade around each crossing and ramps between them.
    """
    position = np.log10(freq)
    roots = np.log10(crossings_hz)
    decades = -0.2 * np.prod([position - root for root in roots], axis=0)
    knots = [np.log10(freq[0])]
    phases = [-10.0]
    for root, margin in zip(roots, margins_deg):
        knots += [root - 0.05, root + 0.05]
        phases += [margin - 180.0] * 2
    knots.append(np.log10(freq[-1]))
    phases.append(-170.0)
    phase = np.radians(np.interp(position, knots, phases))
    return 10 ** decades * np.exp(1j * phase)


# Known loops

def test_two_pole():
    freq = sweep()
    crossover, margin = two_pole_answer()
    result = phase_margin(freq, two_pole(freq))
    assert result.crossover_hz == pytest.approx(crossover, rel=1e-3)
    assert result.margin_deg == pytest.approx(margin, abs=0.05)
    assert len(result.crossings) == 1


@pytest.mark.parametrize("gain", [10.0, 1000.0])
def test_two_pole_other_gains(gain):
    freq = sweep()
    crossover, margin = two_pole_answer(gain)
    result = phase_margin(freq, two_pole(freq, gain))
    assert result.crossover_hz == pytest.approx(crossover, rel=1e-3)
    assert result.margin_deg == pytest.approx(margin, abs=0.05)


def test_complex_frequency_vector():
    # an AC raw file holds frequency as complex numbers with zero imaginary part
    freq = sweep()
    result = phase_margin(freq.astype(complex), two_pole(freq))
    assert result.margin_deg == pytest.approx(two_pole_answer()[1], abs=0.05)


def test_three_poles_past_minus_180():
    freq = sweep()
    loop = DC_GAIN / (1 + 1j * freq / POLE_LOW) ** 3
    ratio = np.sqrt(DC_GAIN ** (2 / 3) - 1)
    result = phase_margin(freq, loop)
    assert result.crossover_hz == pytest.approx(POLE_LOW * ratio, rel=1e-3)
    assert result.margin_deg == pytest.approx(180 - 3 * np.degrees(np.arctan(ratio)), abs=0.05)
    assert result.margin_deg < 0


# Several unity crossings

@pytest.mark.parametrize("margins", [(30.0, 60.0, 75.0), (75.0, 60.0, 30.0), (60.0, 30.0, 75.0)],
                         ids=["worst_first", "worst_last", "worst_middle"])
def test_worst_of_three_crossings(margins):
    freq = sweep()
    crossings_hz = (100e3, 316e3, 1e6)
    result = phase_margin(freq, shaped_loop(freq, crossings_hz, margins))
    assert len(result.crossings) == 3
    for (found_hz, found_deg), hz, margin in zip(result.crossings, crossings_hz, margins):
        assert found_hz == pytest.approx(hz, rel=1e-3)
        assert found_deg == pytest.approx(margin, abs=1e-6)
    worst = int(np.argmin(margins))
    assert result.margin_deg == pytest.approx(30.0, abs=1e-6)
    assert result.crossover_hz == pytest.approx(crossings_hz[worst], rel=1e-3)


def test_right_half_plane_pole():
    # an open loop with a real pole at +POLE_LOW starts at -|L| and lags by 90 degrees above it
    freq = sweep()
    loop = -DC_GAIN / ((1 - 1j * freq / POLE_LOW) * (1 + 1j * freq / POLE_HIGH))
    crossover, _ = two_pole_answer()
    margin = np.degrees(np.arctan(crossover / POLE_LOW) - np.arctan(crossover / POLE_HIGH))
    result = phase_margin(freq, loop)
    assert result.crossover_hz == pytest.approx(crossover, rel=1e-3)
    assert result.margin_deg == pytest.approx(margin, abs=0.05)
    assert result.margin_deg < two_pole_answer()[1] - 0.5


# Loops that can't give a margin

def test_inverted_feedback_sign():
    freq = sweep()
    with pytest.raises(LoopError, match="inverted"):
        phase_margin(freq, -two_pole(freq))


def test_inverted_feedback_sign_from_below():
    # the same inverted loop, with the first point just past -180 degrees
    freq = sweep()
    loop = -two_pole(freq)
    loop[0] = np.conj(loop[0])
    with pytest.raises(LoopError, match="inverted"):
        phase_margin(freq, loop)


def test_never_crosses_unity():
    freq = sweep(high=100e3)
    with pytest.raises(LoopError, match="never crosses 1"):
        phase_margin(freq, two_pole(freq, 1e4))


@pytest.mark.parametrize("gain", [0.5, 1.0])
def test_starts_below_unity(gain):
    freq = sweep()
    with pytest.raises(LoopError, match="not above 1"):
        phase_margin(freq, two_pole(freq, gain))


@pytest.mark.parametrize("fault", ["zero_frequency", "decreasing", "nan_gain", "zero_gain", "imaginary", "short"])
def test_bad_sweep(fault):
    freq = sweep().astype(complex)
    loop = two_pole(freq.real)
    if fault == "zero_frequency":
        freq[0] = 0
    elif fault == "decreasing":
        freq[[50, 51]] = freq[[51, 50]]
    elif fault == "nan_gain":
        loop[100] = np.nan
    elif fault == "zero_gain":
        loop[100] = 0
    elif fault == "imaginary":
        freq[10] += 1j
    else:
        loop = loop[:-1]
    with pytest.raises(LoopError):
        phase_margin(freq, loop)
