"""Fits of the ORTAF model from block sweeps"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class FitError(Exception):
    """A sweep that can't give a model parameter."""


@dataclass
class StaticCurve:
    """I = g1*(v - vos) + g2*(v - vos)^2 + g3*(v - vos)^3 + ... over |v - vos| <= span.

    The even terms stay near zero unless mismatch breaks the symmetry.
    """
    coefficients: tuple
    vos: float
    span: float
    residual_pct: float

    @property
    def g(self):
        return self.coefficients[0]

    def current(self, v):
        u = np.asarray(v, dtype=float) - self.vos
        total = np.zeros_like(u)
        for index, coefficient in enumerate(self.coefficients):
            total = total + coefficient * u ** (index + 1)
        return total

    def as_dict(self):
        names = {f"g{index + 1}": value for index, value in enumerate(self.coefficients)}
        return {"coefficients": list(self.coefficients), **names, "vos": self.vos, "span": self.span,
                "residual_pct": self.residual_pct}


@dataclass
class ExcessPhase:
    """G(s) = G*exp(-s*tau) (form "delay") or G/(1 + s*tau) (form "pole")."""
    form: str
    tau: float
    residual: float

    def factor(self, s):
        s = np.asarray(s, dtype=complex)
        if self.form == "delay":
            return np.exp(-s * self.tau)
        if self.form == "pole":
            return 1 / (1 + s * self.tau)
        raise FitError(f"unknown excess-phase form {self.form!r}")


def _check_sweep(x, y, what):
    x = np.asarray(x)
    y = np.asarray(y)
    if x.ndim != 1 or y.shape != x.shape or x.size < 5:
        raise FitError(f"{what}: need matching 1-D sweeps of at least 5 points, got {x.shape} and {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError(f"{what}: the sweep holds a non-finite value")
    return x, y


def offset(vd, current):
    """Input at which the output current crosses zero, by linear interpolation."""
    vd, current = _check_sweep(vd, current, "offset")
    if np.any(np.diff(vd) <= 0):
        raise FitError("offset: the input sweep must rise")
    sign = np.sign(current)
    crossings = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if crossings.size == 0:
        raise FitError("offset: the output current never crosses zero")
    if crossings.size > 1 and np.any(np.diff(crossings) > 1):
        raise FitError("offset: the output current crosses zero more than once")
    k = crossings[0]
    if current[k + 1] == current[k]:
        return float(vd[k])
    return float(vd[k] - current[k] * (vd[k + 1] - vd[k]) / (current[k + 1] - current[k]))


def static_curve(vd, current, span, tolerance_pct=0.05, relative=0.02, orders=(3, 5, 7, 9, 11, 13)):
    """Polynomial of the output current about the offset, lowest odd order within tolerance.

    The residual is the largest departure of the fit over |v - vos| <= span, in
    percent of g1*span. It must stay within tolerance_pct, or within the share
    relative of the curve's own departure from a straight line, whichever is
    larger, or the fit is refused.
    """
    vd, current = _check_sweep(vd, current, "static curve")
    if span <= 0:
        raise FitError(f"static curve: span must be positive, not {span}")
    vos = offset(vd, current)
    u = vd - vos
    inside = np.abs(u) <= span + 1e-12
    if u[inside].min() > -0.95 * span or u[inside].max() < 0.95 * span:
        raise FitError(f"static curve: the sweep does not cover +-{span} V about the offset")

    # departure from the small-signal line, which sets the tolerance
    near = np.zeros(u.size, dtype=bool)
    near[np.argsort(np.abs(u))[:3]] = True
    near |= np.abs(u) <= 0.02
    slope = float(np.polyfit(u[near], current[near], 1)[0])
    if slope <= 0:
        raise FitError(f"static curve: G = {slope:.3g} A/V at the offset is not positive")
    departure = 100 * np.abs(current[inside] - slope * u[inside]).max() / (slope * span)
    tolerance = max(tolerance_pct, relative * departure)

    # fit each order in turn
    best = None
    for order in orders:
        powers = np.arange(1, order + 1)
        basis = (u[inside, None] / span) ** powers[None, :]
        scaled, *_ = np.linalg.lstsq(basis, current[inside], rcond=None)
        error = np.abs(current[inside] - basis @ scaled).max()
        coefficients = scaled / span ** powers
        if coefficients[0] <= 0:
            raise FitError(f"static curve: G = {coefficients[0]:.3g} A/V is not positive")
        residual = 100 * error / (coefficients[0] * span)
        best = StaticCurve(tuple(float(c) for c in coefficients), vos, float(span), float(residual))
        if residual <= tolerance:
            return best
    raise FitError(f"static curve: order {orders[-1]} still departs by {best.residual_pct:.3g} % "
                   f"over +-{span} V (tolerance {tolerance:.3g} %)")


def excess_phase(freq, transconductance, g, band):
    """Fit G(f)/G as a delay and as a pole over a band, and keep the closer one."""
    freq, transconductance = _check_sweep(freq, transconductance, "excess phase")
    if g <= 0:
        raise FitError(f"excess phase: G must be positive, not {g}")
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 5:
        raise FitError(f"excess phase: fewer than 5 points between {band[0]:g} and {band[1]:g} Hz")
    omega = 2 * np.pi * freq[inside]
    ratio = transconductance[inside] / g
    phase = np.unwrap(np.angle(ratio))
    if np.any(np.abs(phase) > np.pi / 4):
        raise FitError("excess phase: more than 45 degrees in the band, so the transconductor is not an integrator's")

    # least squares of the phase, each form
    tau_delay = float(-np.sum(omega * phase) / np.sum(omega ** 2))
    tau_pole = float(np.sum(omega * np.tan(-phase)) / np.sum(omega ** 2))
    fits = []
    for form, tau in (("delay", tau_delay), ("pole", tau_pole)):
        trial = ExcessPhase(form, tau, 0.0)
        error = np.abs(ratio - trial.factor(1j * omega))
        fits.append(ExcessPhase(form, tau, float(np.sqrt(np.mean(error ** 2)))))
    return min(fits, key=lambda fit: fit.residual)


def admittance(freq, admittance_values, band, low):
    """Conductance at the frequency nearest low, and capacitance as the slope of Im(Y) over a band."""
    freq, values = _check_sweep(freq, admittance_values, "admittance")
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 3:
        raise FitError(f"admittance: fewer than 3 points between {band[0]:g} and {band[1]:g} Hz")
    omega = 2 * np.pi * freq[inside]
    capacitance = float(np.sum(omega * values[inside].imag) / np.sum(omega ** 2))
    conductance = float(values[np.argmin(np.abs(freq - low))].real)
    return conductance, capacitance


def series_rc(freq, admittance_values, at):
    """Series R and C of a switch into a capacitor, from 1/Y at one frequency."""
    freq, values = _check_sweep(freq, admittance_values, "series RC")
    k = int(np.argmin(np.abs(freq - at)))
    if values[k] == 0:
        raise FitError("series RC: zero admittance")
    impedance = 1 / values[k]
    resistance = float(impedance.real)
    capacitance = float(-1 / (2 * np.pi * freq[k] * impedance.imag))
    if not (capacitance > 0 and resistance >= 0):
        raise FitError(f"series RC: R = {resistance:.3g} ohm and C = {capacitance:.3g} F are not a switch into a capacitor")
    return resistance, capacitance


def noise_density(freq, density, white_band, flicker_at):
    """White input-referred density (mean of the band's power) and the 1/f corner frequency."""
    freq, density = _check_sweep(freq, density, "noise")
    if np.any(density <= 0):
        raise FitError("noise: the density holds a value at or below zero, which the kit gives a fully-on nfet")
    inside = (freq >= white_band[0]) & (freq <= white_band[1])
    if inside.sum() < 2:
        raise FitError(f"noise: fewer than 2 points between {white_band[0]:g} and {white_band[1]:g} Hz")
    white = float(np.sqrt(np.mean(density[inside] ** 2)))
    k = int(np.argmin(np.abs(freq - flicker_at)))
    excess = density[k] ** 2 / white ** 2 - 1
    corner = float(max(excess, 0.0) * freq[k])
    return white, corner


NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise FitError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


def wire_loads(path, subckt, nodes):
    """Capacitors from each named node to vssa in one subcircuit of a netlist."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FitError(f"{path}: {error.strerror or error}") from None
    inside = False
    found = {node: 0.0 for node in nodes}
    seen = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
            inside = seen = True
            continue
        if head == ".ends":
            inside = False
            continue
        if inside and head.startswith("c") and len(words) >= 4:
            ends = {words[1].lower(), words[2].lower()}
            for node in nodes:
                if ends == {node, "vssa"}:
                    found[node] += spice_number(words[3])
    if not seen:
        raise FitError(f"{path}: no subcircuit {subckt}")
    missing = [node for node, value in found.items() if value == 0]
    if missing:
        raise FitError(f"{path}: {subckt} has no wire capacitor on {', '.join(missing)}")
    return found


def relative_sigma(values):
    """Sample sigma over mean, of at least two values."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise FitError(f"a sigma needs at least two finite values, got {values.tolist()}")
    mean = values.mean()
    if mean == 0:
        raise FitError("a relative sigma needs a non-zero mean")
    return float(values.std(ddof=1) / abs(mean))


def sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise FitError(f"a sigma needs at least two finite values, got {values.tolist()}")
    return float(values.std(ddof=1))


__all__ = ["FitError", "StaticCurve", "ExcessPhase", "offset", "static_curve", "excess_phase", "admittance",
           "series_rc", "noise_density", "spice_number", "wire_loads", "relative_sigma", "sigma"]
