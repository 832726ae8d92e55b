"""ORTAF behavioural model

Two node pairs, X and Y, each written for the differential voltage with the
capacitance and conductance of one side. Transconductor i puts Fi(v) into its
output node, with v its differential input (G3 and G4 have their inputs
crossed, so they see -Y):

    C1 dX/dt = F1(Vin) + F4(-Y) - gX*X
    C2 dY/dt = F2(X)   + F3(-Y) - gY*Y - I_load

    Fi(v) = Gi*(v - vos_i) + g2_i*(v - vos_i)^2 + g3_i*(v - vos_i)^3 + ...

The even terms come only with mismatch.

Small signal, with each Gi(s) = Gi*exp(-s*tau_i) or Gi/(1 + s*tau_i), and the
ADC load as a switch of resistance R into Cl, Yl(s) = s*Cl/(1 + s*R*Cl):

    YX(s) = s*C1 + gX
    YY(s) = s*C2 + gY + Yl(s)
    H(s)  = G1(s)*G2(s) / (YX(s)*(YY(s) + G3(s)) + G2(s)*G4(s))

f0 is the frequency where |H| falls 3 dB below its value at 10 Hz, found
numerically, because Q moves off 0.707 and f0 then differs from
w0 = sqrt(G2*G4/(C1*C2)). C1 and C2 are per side and hold everything on the
node except the ADC load, which stays in Yl.
"""

from dataclasses import dataclass, field, replace

import numpy as np

from meas import spectrum


class ModelError(Exception):
    """Parameters or a request that the model can't serve."""


@dataclass
class Stage:
    """One transconductor: static curve, offset, excess phase and input-referred noise."""
    coefficients: tuple
    vos: float = 0.0
    tau: float = 0.0
    form: str = "delay"
    noise_white: float = 0.0
    noise_corner: float = 0.0
    span: float = float("inf")

    @property
    def g(self):
        return np.asarray(self.coefficients, dtype=float)[..., 0]

    def current(self, v):
        """Output current; coefficients of shape (n, k) give one curve for each of n inputs."""
        u = np.asarray(v, dtype=float) - self.vos
        coefficients = np.atleast_2d(np.asarray(self.coefficients, dtype=float))
        total = np.zeros(np.broadcast(u, coefficients[:, 0]).shape)
        for index in range(coefficients.shape[1]):
            total = total + coefficients[:, index] * u ** (index + 1)
        return total

    def lag(self, s):
        if self.form == "delay":
            return np.exp(-s * self.tau)
        if self.form == "pole":
            return 1 / (1 + s * self.tau)
        raise ModelError(f"unknown excess-phase form {self.form!r}")


@dataclass
class Filter:
    stages: list
    c1: float
    c2: float
    gx: float = 0.0
    gy: float = 0.0
    load_r: float = 0.0
    load_c: float = 0.0
    scale: dict = field(default_factory=dict)

    def __post_init__(self):
        if len(self.stages) != 4:
            raise ModelError(f"the filter has four transconductors, not {len(self.stages)}")
        if not (self.c1 > 0 and self.c2 > 0):
            raise ModelError(f"C1 and C2 must be positive, not {self.c1} and {self.c2}")
        if any(not np.all(stage.g > 0) for stage in self.stages):
            raise ModelError("every G must be positive")

    # transfer function
    def response(self, freq):
        """H(j*2*pi*f). Scale factors in self.scale (arrays of draws) broadcast against freq."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        k = self.scale
        g1, g2, g3, g4 = (stage.g * k.get(f"g{index + 1}", 1.0) * stage.lag(s)
                          for index, stage in enumerate(self.stages))
        c1 = self.c1 * k.get("c1", 1.0)
        c2 = self.c2 * k.get("c2", 1.0)
        load = s * self.load_c / (1 + s * self.load_r * self.load_c)
        node_x = s * c1 + self.gx
        node_y = s * c2 + self.gy + load
        return g1 * g2 / (node_x * (node_y + g3) + g2 * g4)

    def dc_gain_db(self):
        return float(np.squeeze(20 * np.log10(np.abs(self.response(10.0)))))

    def f0(self, level_db=-3.0, start=1e3, stop=1e8):
        return corner_frequency(self.response, level_db, start, stop)

    def natural_frequency(self):
        """Frequency where the phase of H reaches -90 degrees."""
        grid = np.geomspace(1e3, 1e8, 2001)
        phase = np.unwrap(np.angle(self.response(grid)))
        below = np.nonzero(phase <= -np.pi / 2)[0]
        if below.size == 0 or below[0] == 0:
            raise ModelError("the phase never reaches -90 degrees")
        low, high = grid[below[0] - 1], grid[below[0]]
        for _ in range(60):
            middle = np.sqrt(low * high)
            if np.unwrap(np.angle(self.response(np.array([grid[0], middle]))))[1] <= -np.pi / 2:
                high = middle
            else:
                low = middle
        return float(np.sqrt(low * high))

    def q(self):
        """|H| at the natural frequency over |H| at 10 Hz."""
        fn = self.natural_frequency()
        return float(np.abs(self.response(fn)) / np.abs(self.response(10.0)))

    def response_db(self, freq):
        return 20 * np.log10(np.abs(self.response(freq)))

    # distortion
    def waveform(self, amplitude_vppd, freq=50e3, periods=2, settle=2, points_per_period=4096):
        """Y against time for a sine of each differential peak-to-peak amplitude, by RK4.

        The time-domain solution uses the static curves and the node conductances.
        The ADC load counts as its capacitance, and excess phase is left out: at
        50 kHz its switch pole and the transconductors' lag are below 0.1 degree.
        """
        amplitude = np.atleast_1d(np.asarray(amplitude_vppd, dtype=float)) / 2
        if np.any(amplitude <= 0) or not np.all(np.isfinite(amplitude)):
            raise ModelError(f"amplitudes must be positive, not {amplitude_vppd}")
        f1, f2, f3, f4 = (stage.current for stage in self.stages)
        c1, c2 = self.c1, self.c2 + self.load_c
        omega = 2 * np.pi * freq

        def slope(t, x, y):
            vin = amplitude * np.sin(omega * t)
            return ((f1(vin) + f4(-y) - self.gx * x) / c1,
                    (f2(x) + f3(-y) - self.gy * y) / c2)

        steps = (settle + periods) * points_per_period
        h = 1 / (freq * points_per_period)
        x = np.zeros_like(amplitude)
        y = np.zeros_like(amplitude)
        keep = periods * points_per_period
        record = np.empty((keep + 1, amplitude.size))
        first = steps - keep
        reach = amplitude.copy()
        for step in range(steps):
            t = step * h
            if step >= first:
                record[step - first] = y
            k1x, k1y = slope(t, x, y)
            k2x, k2y = slope(t + h / 2, x + h / 2 * k1x, y + h / 2 * k1y)
            k3x, k3y = slope(t + h / 2, x + h / 2 * k2x, y + h / 2 * k2y)
            k4x, k4y = slope(t + h, x + h * k3x, y + h * k3y)
            x = x + h / 6 * (k1x + 2 * k2x + 2 * k3x + k4x)
            y = y + h / 6 * (k1y + 2 * k2y + 2 * k3y + k4y)
            if step >= first:
                reach = np.maximum(reach, np.maximum(np.abs(x), np.abs(y)))
        record[keep] = y
        if not np.all(np.isfinite(record)):
            raise ModelError("the time-domain solution diverged")
        span = np.min([np.broadcast_to(stage.span, amplitude.shape) for stage in self.stages], axis=0)
        beyond = reach > span
        if np.any(beyond):
            raise ModelError(f"the nodes swing to {reach[beyond].max():.3f} V, beyond the static curves' "
                             f"+-{span[beyond].min():.3f} V")
        time = (first + np.arange(keep + 1)) * h
        return time, record

    def thd(self, amplitude_vppd, freq=50e3, periods=2, harmonics=9):
        """THD in dBc of Y, by the project's coherent FFT, for each amplitude."""
        points = 4096
        time, record = self.waveform(amplitude_vppd, freq, periods, points_per_period=points)
        values = []
        for column in record.T:
            tone = spectrum.thd(time, column, freq, periods, harmonics=harmonics, floor_dbc=-120.0,
                                points_per_period=points)
            values.append(tone.thd_dbc)
        return np.array(values)

    # noise
    def output_noise(self, start=1e3, stop=1e6, points=400):
        """Output noise in V rms from each stage's input-referred density, white plus 1/f."""
        freq = np.geomspace(start, stop, points)
        s = 2j * np.pi * freq
        g1, g2, g3, g4 = (stage.g * stage.lag(s) for stage in self.stages)
        node_x = s * self.c1 + self.gx
        node_y = s * self.c2 + self.gy + s * self.load_c / (1 + s * self.load_r * self.load_c)
        denominator = node_x * (node_y + g3) + g2 * g4
        gains = (g1 * g2, g4 * g2, g2 * node_x, g3 * node_x)
        density = np.zeros_like(freq)
        for stage, gain in zip(self.stages, gains):
            input_density = stage.noise_white ** 2 * (1 + stage.noise_corner / freq)
            density = density + np.abs(gain / denominator) ** 2 * input_density
        return float(np.sqrt(np.sum((density[1:] + density[:-1]) / 2 * np.diff(freq))))


def corner_frequency(response, level_db=-3.0, start=1e3, stop=1e8, grid_points=801):
    """First frequency where |response| falls level_db below its value at 10 Hz.

    response(freq) may return one row or one row per draw (parameters shaped (n, 1)).
    """
    grid = np.geomspace(start, stop, grid_points)
    reference = 20 * np.log10(np.abs(response(np.array([10.0]))))
    gain = 20 * np.log10(np.abs(response(grid))) - reference
    gain = np.atleast_2d(gain)
    below = gain <= level_db
    if not np.all(below.any(axis=1)):
        raise ModelError(f"no {level_db:g} dB point between {start:g} and {stop:g} Hz")
    index = below.argmax(axis=1)
    if np.any(index == 0):
        raise ModelError(f"the response is already {level_db:g} dB down at {start:g} Hz")
    low = np.log(grid[index - 1])
    high = np.log(grid[index])
    reference = np.atleast_2d(reference).reshape(-1, 1)
    for _ in range(50):
        middle = (low + high) / 2
        value = 20 * np.log10(np.abs(response(np.exp(middle)[:, None]))) - reference
        value = np.atleast_2d(value)[:, 0] if np.ndim(value) > 1 else np.atleast_1d(value)
        falls = value <= level_db
        high = np.where(falls, middle, high)
        low = np.where(falls, low, middle)
    result = np.exp((low + high) / 2)
    return float(result[0]) if result.size == 1 else result


def draw_yield(nominal, g_sigma, c1_sigma, c2_sigma, draws, seed, f0_limits, gain_limits, g_common_sigma=0.0):
    """Monte Carlo of f0 and DC gain over G1..G4, C1 and C2.

    Each Gi = G*(1 + common + own), with own drawn for every transconductor and
    common once for all four (the bias block they share). The sigmas are
    relative (sigma over mean). Returns the draws and the share within each
    pair of limits, in percent.
    """
    if draws < 1:
        raise ModelError(f"draws must be at least 1, not {draws}")
    for name, value in (("g", g_sigma), ("c1", c1_sigma), ("c2", c2_sigma), ("common g", g_common_sigma)):
        if not (np.isfinite(value) and value >= 0):
            raise ModelError(f"the {name} sigma must be finite and not negative, not {value}")
    generator = np.random.default_rng(seed)
    common = g_common_sigma * generator.standard_normal((draws, 1))
    scale = {f"g{index}": 1 + common + g_sigma * generator.standard_normal((draws, 1)) for index in range(1, 5)}
    scale["c1"] = 1 + c1_sigma * generator.standard_normal((draws, 1))
    scale["c2"] = 1 + c2_sigma * generator.standard_normal((draws, 1))
    sampled = replace(nominal, scale=scale)
    f0 = np.atleast_1d(sampled.f0())
    gain = np.atleast_1d(20 * np.log10(np.abs(sampled.response(np.array([10.0]))))[:, 0])
    f0_pass = (f0 >= f0_limits[0]) & (f0 <= f0_limits[1])
    gain_pass = (gain >= gain_limits[0]) & (gain <= gain_limits[1])
    return {
        "f0_hz": f0,
        "dc_gain_db": gain,
        "f0_yield_pct": float(100 * f0_pass.mean()),
        "gain_yield_pct": float(100 * gain_pass.mean()),
        "yield_pct": float(100 * (f0_pass & gain_pass).mean()),
    }
