"""Phase margin of a loop gain"""

from dataclasses import dataclass

import numpy as np


class LoopError(Exception):
    """A loop gain that can't give a phase margin."""


@dataclass
class Margin:
    crossover_hz: float
    margin_deg: float
    crossings: list


def phase_margin(freq, loop):
    """Worst phase margin over every unity crossing of L(f).

    L carries the feedback sign already, so a stable loop starts near +|L|
    and the margin is 180 + angle(L), unwrapped from the lowest frequency.
    """
    freq = np.asarray(freq)
    loop = np.asarray(loop)
    if np.iscomplexobj(freq):
        if np.any(freq.imag != 0):
            raise LoopError("frequency vector has an imaginary part")
        freq = freq.real
    freq = freq.astype(float)
    loop = loop.astype(complex)
    if freq.ndim != 1 or loop.ndim != 1 or freq.size != loop.size:
        raise LoopError(f"frequency and loop gain must be 1-D and of one length ({freq.shape}, {loop.shape})")
    if freq.size < 2:
        raise LoopError("sweep holds fewer than two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))):
        raise LoopError("sweep holds a non-finite point")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopError("frequency must be positive and increasing")
    if np.any(loop == 0):
        raise LoopError("loop gain is exactly zero at some frequency")

    magnitude = np.log(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 0:
        raise LoopError(f"|L| starts at {np.abs(loop[0]):.4g}, not above 1")
    if abs(phase[0]) > 150:
        phase = _from_right_half_plane_pole(magnitude, phase)

    # unity crossings, interpolated in log frequency
    above = magnitude >= 0
    crossings = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        low, high = np.log(freq[index]), np.log(freq[index + 1])
        crossover = np.exp(low + fraction * (high - low))
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        crossings.append((float(crossover), float(180 + angle)))
    if not crossings:
        raise LoopError(
            f"|L| never crosses 1 inside the sweep ({freq[0]:g} to {freq[-1]:g} Hz, "
            f"ends at {np.abs(loop[-1]):.4g})")

    crossover, margin = min(crossings, key=lambda crossing: crossing[1])
    return Margin(crossover, margin, crossings)


def _from_right_half_plane_pole(magnitude, phase):
    """Phase of an L that starts near -|L|, taken from -180 degrees.

    Such an L has either an inverted feedback sign, and then leads by about
    90 degrees where |L| falls between 10 and 1, or a real right-half-plane
    pole in the open loop (a node whose DC feedback is positive once its own
    loop is broken), and then lags by about 90 degrees there. Only the second
    is measured. Its closed loop is stable with one counter-clockwise
    encirclement of -1, which this shape makes while the margin is positive.
    """
    phase = phase - 360 * np.round((phase[0] + 180) / 360)
    band = (magnitude > 0) & (magnitude < np.log(10))
    first_below = np.nonzero(magnitude <= 0)[0]
    if first_below.size:
        band[first_below[0]:] = False
    if not band.any():
        raise LoopError(
            f"L starts at {phase[0]:.1f} degrees, near -|L|, and has no points with |L| from 1 to 10 "
            "to tell an inverted sign from a right-half-plane pole")
    wrapped = (phase[band] + 180) % 360 - 180
    if not np.all((wrapped < -30) & (wrapped > -150)):
        raise LoopError(
            f"L starts at {phase[0]:.1f} degrees, near -|L|, and leads where |L| falls to 1 "
            f"({wrapped.max():.1f} degrees), so its feedback sign looks inverted")
    return phase
