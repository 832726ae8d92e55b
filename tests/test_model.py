"""ORTAF model, its fits and its report"""

import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, write_raw
from meas.rawfile import RawFileError
from model import bench, fit, report
from model.ortaf_model import Filter, ModelError, Stage, corner_frequency, draw_yield

HERE = CASES / "model"
F0 = 500e3
W0 = 2 * np.pi * F0
G = 50e-6


def biquad(q, c2=10e-12, g1=G, gx=0.0, gy=0.0):
    """Filter of linear stages with a chosen w0 and Q: w0^2 = G^2/(C1*C2), w0/Q = G3/C2."""
    c1 = G * G / (W0 ** 2 * c2)
    g3 = W0 * c2 / q
    stages = [Stage((g1,)), Stage((G,)), Stage((g3,)), Stage((G,))]
    return Filter(stages, c1, c2, gx, gy)


def minus_3db(q):
    """-3 dB frequency over f0 of w0^2/(s^2 + s*w0/Q + w0^2), from (1 - u)^2 + u/Q^2 = 10^0.3."""
    b = 2 - 1 / q ** 2
    u = (b + math.sqrt(b * b + 4 * (10 ** 0.3 - 1))) / 2
    return math.sqrt(u)


# f0 and Q of synthetic biquads

@pytest.mark.parametrize("q", [0.5, 0.707, 1.2])
def test_f0_is_the_minus_3db_point(q):
    print(f"biquad Q = {q}")
    model = biquad(q)
    assert model.f0() == pytest.approx(F0 * minus_3db(q), rel=1e-6)
    assert model.dc_gain_db() == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("q", [0.5, 1.2])
def test_f0_is_not_w0(q):
    assert abs(biquad(q).f0() / F0 - 1) > 0.2


@pytest.mark.parametrize("q", [0.5, 0.707, 1.2])
def test_q_from_the_natural_frequency(q):
    model = biquad(q)
    assert model.natural_frequency() == pytest.approx(F0, rel=1e-6)
    assert model.q() == pytest.approx(q, rel=1e-6)


def test_dc_gain_is_g1_over_g4():
    assert biquad(0.707, g1=1.1 * G).dc_gain_db() == pytest.approx(20 * math.log10(1.1), abs=1e-9)


def test_output_conductance_lowers_dc_gain():
    gx, gy = 0.02 * G, 0.01 * G
    model = biquad(0.707, gx=gx, gy=gy)
    g3 = model.stages[2].g
    expected = G * G / (gx * (g3 + gy) + G * G)
    assert model.dc_gain_db() == pytest.approx(20 * math.log10(expected), abs=1e-9)


def test_excess_phase_raises_q():
    model = biquad(0.707)
    lagged = replace(model, stages=[replace(stage, tau=2e-9) for stage in model.stages])
    assert lagged.q() > model.q() + 0.005


def test_corner_frequency_of_draws_matches_one_by_one():
    model = biquad(0.707)
    scale = {"c2": np.array([[1.0], [1.1], [0.9]])}
    rows = corner_frequency(replace(model, scale=scale).response)
    singles = [replace(model, c2=model.c2 * factor).f0() for factor in (1.0, 1.1, 0.9)]
    assert rows == pytest.approx(singles, rel=1e-9)


def test_filter_refuses_bad_parameters():
    with pytest.raises(ModelError):
        Filter([Stage((G,))] * 3, 1e-12, 1e-12)
    with pytest.raises(ModelError):
        Filter([Stage((G,))] * 4, -1e-12, 1e-12)
    with pytest.raises(ModelError):
        Filter([Stage((-G,))] * 4, 1e-12, 1e-12)


# static curve fit

def cubic_sweep(g3, vos=0.0, step=0.005, span=0.9):
    vd = np.round(np.arange(-span, span + step / 2, step), 9)
    u = vd - vos
    return vd, G * u + g3 * u ** 3


@pytest.mark.parametrize("g3", [2e-6, -3e-6])
def test_static_fit_recovers_a_cubic(g3):
    vd, current = cubic_sweep(g3)
    curve = fit.static_curve(vd, current, 0.6)
    assert curve.g == pytest.approx(G, rel=1e-6)
    assert curve.coefficients[2] == pytest.approx(g3, rel=1e-4)
    assert curve.coefficients[1] == pytest.approx(0.0, abs=1e-9)
    assert curve.vos == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("vos", [2e-3, -1.5e-3])
def test_offset_sign(vos):
    vd, current = cubic_sweep(2e-6, vos=vos)
    assert fit.offset(vd, current) == pytest.approx(vos, abs=1e-6)
    assert fit.static_curve(vd, current, 0.5).vos == pytest.approx(vos, abs=1e-6)


def test_static_fit_needs_the_span():
    vd, current = cubic_sweep(2e-6, span=0.5)
    with pytest.raises(fit.FitError, match="does not cover"):
        fit.static_curve(vd, current, 0.7)


def test_static_fit_refuses_a_curve_it_cannot_follow():
    vd = np.round(np.arange(-0.9, 0.9025, 0.005), 9)
    current = G * np.clip(vd, -0.3, 0.3) + 1e-9 * vd
    with pytest.raises(fit.FitError, match="still departs"):
        fit.static_curve(vd, current, 0.6, orders=(3, 5))


def test_static_fit_refuses_non_finite_and_flat_curves():
    vd, current = cubic_sweep(2e-6)
    current[10] = np.nan
    with pytest.raises(fit.FitError):
        fit.static_curve(vd, current, 0.5)
    with pytest.raises(fit.FitError, match="never crosses"):
        fit.offset(vd, np.full(vd.size, 1e-6))


# THD of the two nodes

def one_cubic(index, g3):
    stages = biquad(0.707).stages
    stages[index] = Stage((stages[index].g, 0.0, g3))
    return replace(biquad(0.707), stages=stages)


def expected_hd3(index, g3, amplitude, points=4096):
    """HD3 of Y at low frequency, where F1(Vin) = -F4(-Y): a cubic on G1 passes to Y as it is,
    a cubic on G4 is inverted, point by point by Newton steps."""
    vin = amplitude * np.cos(2 * np.pi * np.arange(points) / points)
    if index == 0:
        y = (G * vin + g3 * vin ** 3) / G
    else:
        y = vin.copy()
        for _ in range(50):
            y -= (G * y + g3 * y ** 3 - G * vin) / (G + 3 * g3 * y ** 2)
    spectrum = np.abs(np.fft.rfft(y))
    return 20 * math.log10(spectrum[3] / spectrum[1])


@pytest.mark.parametrize("index", [0, 3])
@pytest.mark.parametrize("vppd", [0.5, 1.0])
def test_thd_of_a_known_cubic(index, vppd):
    g3 = 2e-6
    amplitude = vppd / 2
    first_order = 20 * math.log10(g3 * amplitude ** 2 / (4 * G))
    expected = expected_hd3(index, g3, amplitude)
    print(f"cubic on G{index + 1}, {vppd} Vppd, HD3 {expected:.2f} dBc (first order {first_order:.2f} dBc)")
    assert expected == pytest.approx(first_order, abs=0.3)
    model = one_cubic(index, g3)
    assert model.thd([vppd], freq=5e3)[0] == pytest.approx(expected, abs=0.05)


def test_thd_follows_g3():
    low = one_cubic(0, 1e-6).thd([1.0], freq=5e3)[0]
    high = one_cubic(0, 2e-6).thd([1.0], freq=5e3)[0]
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.1)


def test_thd_refuses_a_swing_beyond_the_fit():
    model = biquad(0.707)
    model = replace(model, stages=[replace(stage, span=0.3) for stage in model.stages])
    with pytest.raises(ModelError, match="beyond"):
        model.thd([1.0], freq=5e3)


# excess phase, admittances and the C sum

FREQ = np.geomspace(1e3, 100e6, 101)


@pytest.mark.parametrize("form", ["delay", "pole"])
def test_excess_phase_form_and_tau(form):
    tau = 3.9e-9
    s = 2j * np.pi * FREQ
    data = G * (np.exp(-s * tau) if form == "delay" else 1 / (1 + s * tau))
    found = fit.excess_phase(FREQ, data, G, (50e3, 5e6))
    assert found.form == form
    assert found.tau == pytest.approx(tau, rel=1e-3)


def test_phase_lead_gives_negative_tau():
    data = G * np.exp(2j * np.pi * FREQ * 2e-9)
    assert fit.excess_phase(FREQ, data, G, (50e3, 5e6)).tau == pytest.approx(-2e-9, rel=1e-3)


def test_admittance_splits_g_and_c():
    g, c = fit.admittance(FREQ, 1.2e-9 + 2j * np.pi * FREQ * 0.55e-12, (100e3, 2e6), 10e3)
    assert g == pytest.approx(1.2e-9, rel=1e-9)
    assert c == pytest.approx(0.55e-12, rel=1e-9)


def test_series_rc_of_the_load():
    s = 2j * np.pi * FREQ
    r, c = fit.series_rc(FREQ, s * 2.07e-12 / (1 + s * 3e3 * 2.07e-12), 500e3)
    assert r == pytest.approx(3e3, rel=1e-6)
    assert c == pytest.approx(2.07e-12, rel=1e-6)


def test_c_sum_counts_each_load_once():
    params = {"c_mim_x": 26e-12, "c_mim_y": 9e-12, "c_out": 0.1e-12, "c_in": 0.5e-12, "c_cmfb": 0.03e-12,
              "c_cmfb_x": 0.07e-12, "c_park_x": 0.001e-12, "c_park_y": 0.002e-12, "c_wire_x": 0.15e-12,
              "c_wire_y": 0.12e-12, "g_out": 1e-9, "g_in": 2e-12, "g_cmfb": 3e-13, "g_cmfb_x": 8e-13,
              "g_park_x": 4e-14, "g_park_y": 5e-15}
    c1_parts, c2_parts, gx, gy = bench.node_totals(params)
    assert sum(c1_parts.values()) == pytest.approx(26e-12 + 0.2e-12 + 0.5e-12 + 0.14e-12 + 0.001e-12 + 0.15e-12)
    assert sum(c2_parts.values()) == pytest.approx(9e-12 + 0.2e-12 + 1.0e-12 + 0.06e-12 + 0.002e-12 + 0.12e-12)
    assert gx == pytest.approx(2e-9 + 2e-12 + 1.6e-12 + 4e-14)
    assert gy == pytest.approx(2e-9 + 4e-12 + 6e-13 + 5e-15)


def test_wire_loads_from_the_filter_level():
    loads = fit.wire_loads(HERE / "loops.spice", "ortaf_loops", ["xp", "outp"])
    assert loads["xp"] == pytest.approx(180e-15)
    assert loads["outp"] == pytest.approx(120e-15)
    with pytest.raises(fit.FitError, match="outp"):
        fit.wire_loads(HERE / "loops_no_y.spice", "ortaf_loops", ["xp", "outp"])
    with pytest.raises(fit.FitError, match="no subcircuit"):
        fit.wire_loads(HERE / "loops.spice", "ortaf", ["xp"])


def test_noise_density_white_and_corner():
    freq = np.geomspace(100, 10e6, 51)
    density = 34e-9 * np.sqrt(1 + 10e3 / freq)
    white, corner = fit.noise_density(freq, density, (200e3, 2e6), 1e3)
    assert white == pytest.approx(34e-9, rel=0.02)
    assert corner == pytest.approx(10e3, rel=0.05)
    density[20] = -1e-9
    with pytest.raises(fit.FitError, match="at or below zero"):
        fit.noise_density(freq, density, (200e3, 2e6), 1e3)


# block records, as ngspice writes them

TAU = 3.9e-9
KNOWN = {"g3": 2e-6, "c_in": 0.55e-12, "c_out": 0.14e-12, "g_out": 1.1e-9, "c_cmfb": 0.028e-12,
         "c_mim_x": 26e-12, "c_mim_y": 9.3e-12, "c_park": 0.33e-15, "load_r": 2.5e3, "load_c": 2.07e-12}


def block_raws(folder, drop=None, known=KNOWN, suffix=""):
    """Block records of one range; with a suffix, only that range's two AC records."""
    vd = np.round(np.arange(-0.9, 0.90001, 0.005), 9)
    current = G * vd + known["g3"] * vd ** 3
    dc = [("v(v-sweep)", "voltage", vd), ("i(vmgp)", "current", -current / 2), ("i(vmgn)", "current", current / 2),
          ("v(inp)", "voltage", vd / 2), ("v(inn)", "voltage", -vd / 2)]

    freq = FREQ
    s = 2j * np.pi * freq
    vin = np.ones_like(s) * 0.5
    gain = G * np.exp(-s * TAU)
    load = s * known["load_c"] / (1 + s * known["load_r"] * known["load_c"])
    ac_in = [("frequency", "frequency", freq), ("i(vmgp)", "current", -gain * vin), ("i(vmgn)", "current", gain * vin),
             ("i(vmip)", "current", s * known["c_in"] * vin), ("i(vmin)", "current", -s * known["c_in"] * vin),
             ("v(inp)", "voltage", vin), ("v(inn)", "voltage", -vin),
             ("i(vop2)", "current", 1.01 * gain * vin), ("i(von2)", "current", -1.01 * gain * vin),
             ("v(inp2)", "voltage", vin), ("v(inn2)", "voltage", -vin)]
    for name, value in (("cx", s * known["c_mim_x"]), ("cy", s * known["c_mim_y"]), ("px", s * known["c_park"]),
                        ("py", s * known["c_park"]), ("l", load)):
        ac_in += [(f"i(vm{name}p)", "current", value * 0.5), (f"i(vm{name}n)", "current", -value * 0.5)]
    output = known["g_out"] + s * known["c_out"]
    ac_out = [("frequency", "frequency", freq), ("i(vmgp)", "current", output * 0.5), ("i(vmgn)", "current", -output * 0.5),
              ("i(vmfp)", "current", s * known["c_cmfb"] * 0.5), ("i(vmfn)", "current", -s * known["c_cmfb"] * 0.5)]
    noise_freq = np.geomspace(100, 10e6, 51)
    noise = [("frequency", "frequency", noise_freq), ("inoise_spectrum", "voltage", 34e-9 * np.sqrt(1 + 1e4 / noise_freq)),
             ("onoise_spectrum", "voltage", 2e-6 * np.ones_like(noise_freq))]

    records = {f"blocks_ac_in{suffix}.raw": ("AC Analysis", "complex", ac_in),
               f"blocks_ac_out{suffix}.raw": ("AC Analysis", "complex", ac_out)}
    if not suffix:
        records["blocks_dc.raw"] = ("DC transfer characteristic", "real", dc)
        records["blocks_noise.raw"] = ("Noise Spectral Density Curves", "real", noise)
    for name, (plot, flags, vectors) in records.items():
        if drop and drop[0] == name:
            vectors = [vector for vector in vectors if vector[0] != drop[1]]
        write_raw(Path(folder) / name, [{"title": "model test", "name": plot, "flags": flags, "vectors": vectors}])
    return folder


def test_fit_blocks_known_answers(tmp_path):
    params = bench.fit_blocks(block_raws(tmp_path))
    assert params["g"] == pytest.approx(G, rel=1e-5)
    assert params["curve"]["g3"] == pytest.approx(KNOWN["g3"], rel=1e-3)
    assert params["g_second"] == pytest.approx(1.01 * G, rel=1e-5)
    assert params["excess_form"] == "delay"
    assert params["tau"] == pytest.approx(TAU, rel=1e-3)
    for name in ("c_in", "c_out", "g_out", "c_cmfb", "c_mim_x", "c_mim_y", "load_r", "load_c"):
        assert params[name] == pytest.approx(KNOWN[name], rel=1e-4), name
    assert params["c_park_x"] == pytest.approx(KNOWN["c_park"], rel=1e-4)
    assert params["c_cmfb_x"] == pytest.approx(KNOWN["c_cmfb"], rel=1e-4)
    model = bench.build(params)
    expected_c1 = KNOWN["c_mim_x"] + 2 * KNOWN["c_out"] + KNOWN["c_in"] + 2 * KNOWN["c_cmfb"] + KNOWN["c_park"] + 150e-15
    assert model.c1 == pytest.approx(expected_c1, rel=1e-4)


@pytest.mark.parametrize("drop", [("blocks_dc.raw", "v(inn)"), ("blocks_ac_in.raw", "i(vmlp)"),
                                  ("blocks_ac_out.raw", "i(vmfn)"), ("blocks_noise.raw", "inoise_spectrum")])
def test_fit_blocks_missing_vector(tmp_path, drop):
    with pytest.raises(RawFileError, match="no plot holds"):
        bench.fit_blocks(block_raws(tmp_path, drop))


@pytest.mark.parametrize("name", ["blocks_dc.raw", "blocks_ac_in.raw", "blocks_noise.raw"])
def test_fit_blocks_truncated_raw(tmp_path, name):
    block_raws(tmp_path)
    path = tmp_path / name
    data = path.read_bytes()
    path.write_bytes(data[:len(data) - 100])
    with pytest.raises(RawFileError, match="truncated"):
        bench.fit_blocks(tmp_path)


def test_fit_blocks_garbled_and_missing_raw(tmp_path):
    block_raws(tmp_path)
    (tmp_path / "blocks_ac_out.raw").write_bytes((HERE / "garbled.raw").read_bytes())
    with pytest.raises(RawFileError):
        bench.fit_blocks(tmp_path)
    (tmp_path / "blocks_ac_out.raw").unlink()
    with pytest.raises(RawFileError):
        bench.fit_blocks(tmp_path)


# the 1 MHz range, from its own AC records

KNOWN_1M = dict(KNOWN, c_mim_x=12.4e-12, c_mim_y=2.9e-12, c_cmfb=0.021e-12)


def test_fit_blocks_reads_the_range_of_its_suffix(tmp_path):
    block_raws(tmp_path)
    block_raws(tmp_path, known=KNOWN_1M, suffix="_1m")
    wide = bench.fit_blocks(tmp_path)
    narrow = bench.fit_blocks(tmp_path, "_1m")
    for name in ("c_mim_x", "c_mim_y", "c_cmfb"):
        assert wide[name] == pytest.approx(KNOWN[name], rel=1e-4), name
        assert narrow[name] == pytest.approx(KNOWN_1M[name], rel=1e-4), name
    assert narrow["g"] == pytest.approx(G, rel=1e-5)

    # X's CMFBs load X as in the 500 kHz range, Y's switch with it
    assert wide["c_cmfb_x"] == pytest.approx(KNOWN["c_cmfb"], rel=1e-4)
    assert narrow["c_cmfb_x"] == pytest.approx(KNOWN["c_cmfb"], rel=1e-4)
    c1_parts, c2_parts, _, _ = bench.node_totals(narrow)
    assert c1_parts["cmfb_in"] == pytest.approx(2 * KNOWN["c_cmfb"], rel=1e-4)
    assert c2_parts["cmfb_in"] == pytest.approx(2 * KNOWN_1M["c_cmfb"], rel=1e-4)

    # f0 follows 1/sqrt(C1*C2) with the same transconductors
    wide_model, narrow_model = bench.build(wide), bench.build(narrow)
    f0_ratio = narrow_model.f0() / wide_model.f0()
    expected = math.sqrt(wide_model.c1 * (wide_model.c2 + wide_model.load_c)
                         / (narrow_model.c1 * (narrow_model.c2 + narrow_model.load_c)))
    assert f0_ratio == pytest.approx(expected, rel=0.05)
    assert f0_ratio > 1.7


def test_fit_blocks_needs_the_range_records(tmp_path):
    block_raws(tmp_path)
    with pytest.raises(RawFileError):
        bench.fit_blocks(tmp_path, "_1m")
    block_raws(tmp_path, known=KNOWN_1M, suffix="_1m")
    (tmp_path / "blocks_ac_out_1m.raw").write_bytes((HERE / "garbled.raw").read_bytes())
    with pytest.raises(RawFileError):
        bench.fit_blocks(tmp_path, "_1m")


def test_fit_blocks_1m_needs_x_cmfb_of_the_500k_range(tmp_path):
    block_raws(tmp_path)
    block_raws(tmp_path, known=KNOWN_1M, suffix="_1m")
    (tmp_path / "blocks_ac_out.raw").write_bytes((HERE / "garbled.raw").read_bytes())
    with pytest.raises(RawFileError):
        bench.fit_blocks(tmp_path, "_1m")


def test_compose_sets_the_range_ahead_of_end(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param trim=16 range=0\nR1 a 0 1k\n.end\n")
    text = bench.compose(deck, "header.spice", "cells.spice", set(), {"range": 1})
    lines = text.splitlines()
    assert lines[-2:] == [".param range=1", ".end"]
    assert lines.index(".param trim=16 range=0") < lines.index(".param range=1")
    assert ".param range=1" not in bench.compose(deck, "header.spice", "cells.spice", set())
    deck.write_text("title\nR1 a 0 1k\n")
    with pytest.raises(bench.BenchError, match="no .end"):
        bench.compose(deck, "header.spice", "cells.spice", set(), {"range": 1})


def test_filter_figures_from_the_log():
    found = bench.figures((HERE / "filter_ac.log").read_text(), ["f0_khz", "dc_gain_db", "q"])
    assert found == {"f0_khz": 483.794, "dc_gain_db": -0.000364, "q": 0.71139}
    with pytest.raises(bench.BenchError, match="f0_khz"):
        bench.figures((HERE / "filter_ac_no_f0.log").read_text(), ["f0_khz", "dc_gain_db", "q"])
    with pytest.raises(bench.BenchError):
        bench.figures("f0_khz = nan\ndc_gain_db = 0\nq = 0.7\n", ["f0_khz", "dc_gain_db", "q"])


def test_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_DIR"):
        bench.environment()


# yield and the report's picks

def test_yield_without_spread_is_all_or_nothing():
    model = biquad(0.707)
    inside = draw_yield(model, 0.0, 0.0, 0.0, 50, 1, (0.9 * F0, 1.1 * F0), (-0.3, 0.3))
    assert inside["f0_yield_pct"] == 100.0 and inside["gain_yield_pct"] == 100.0
    outside = draw_yield(model, 0.0, 0.0, 0.0, 50, 1, (1.1 * F0, 2 * F0), (0.1, 0.3))
    assert outside["f0_yield_pct"] == 0.0 and outside["gain_yield_pct"] == 0.0


def test_yield_half_above_the_nominal():
    model = biquad(0.707)
    result = draw_yield(model, 0.01, 0.01, 0.01, 1000, 7, (model.f0(), 2 * F0), (0.0, 1.0))
    assert result["f0_yield_pct"] == pytest.approx(50, abs=5)
    assert result["gain_yield_pct"] == pytest.approx(50, abs=5)
    again = draw_yield(model, 0.01, 0.01, 0.01, 1000, 7, (model.f0(), 2 * F0), (0.0, 1.0))
    assert np.array_equal(result["f0_hz"], again["f0_hz"])


def test_yield_spread_follows_sigma():
    model = biquad(0.707)
    narrow = draw_yield(model, 0.005, 0.0, 0.0, 1000, 3, (0, 1e9), (-1, 1))["f0_hz"].std()
    wide = draw_yield(model, 0.01, 0.0, 0.0, 1000, 3, (0, 1e9), (-1, 1))["f0_hz"].std()
    assert wide / narrow == pytest.approx(2, rel=0.1)


def test_yield_refuses_a_negative_sigma():
    with pytest.raises(ModelError):
        draw_yield(biquad(0.707), -0.01, 0.0, 0.0, 10, 1, (0, 1e9), (-1, 1))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pick_in_both_orders(order):
    items = [{"corner": "tt", "err": 0.3}, {"corner": "ss_hot", "err": -2.1}, {"corner": "ff_cold", "err": 1.4}]
    items = items[::order]
    assert report.worst(items, "err", "abs")["corner"] == "ss_hot"
    assert report.worst(items, "err", "max")["corner"] == "ff_cold"
    assert report.worst(items, "err", "min")["corner"] == "ss_hot"


def test_worst_pick_refuses_empty_and_nan():
    with pytest.raises(report.ReportError):
        report.worst([], "err", "abs")
    with pytest.raises(report.ReportError):
        report.worst([{"err": float("nan")}, {"err": 1.0}], "err", "abs")


def mismatch_record(seed, g, c1, vos, second=None):
    params = {"g": g, "g_ac": g, "g_second": g if second is None else second, "load_c": 2e-12, "curve": {"vos": vos}}
    return {"corner": "tt", "seed": seed, "params": params, "c1": c1, "c2": 10e-12, "f0_err_pct": 0.1}


def test_mismatch_sigmas():
    records = [mismatch_record(1, 50e-6, 27e-12, 1e-3), mismatch_record(2, 51e-6, 27.27e-12, -1e-3)]
    spread = report.mismatch(records)
    assert spread["g_fixture_sigma_pct"] == pytest.approx(100 * np.std([50, 51], ddof=1) / 50.5)
    assert spread["g_common_sigma_pct"] == pytest.approx(100 * np.std([50, 51], ddof=1) / 50.5)
    assert spread["g_sigma_pct"] == 0.0
    assert spread["c1_sigma_pct"] == pytest.approx(100 * np.std([27, 27.27], ddof=1) / 27.135)
    assert spread["offset_sigma_mv"] == pytest.approx(np.std([1, -1], ddof=1))
    assert spread["c2_sigma_pct"] == 0.0


def test_mismatch_refuses_repeated_seeds_and_one_sample():
    with pytest.raises(report.ReportError, match="seed"):
        report.mismatch([mismatch_record(1, 50e-6, 27e-12, 0), mismatch_record(1, 51e-6, 27e-12, 0)])
    with pytest.raises(report.ReportError, match="at least 2"):
        report.mismatch([mismatch_record(1, 50e-6, 27e-12, 0)])


def test_record_without_its_figures(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps({"corner": "tt", "params": {}}))
    with pytest.raises(report.ReportError, match="model"):
        report.read_record(path)
    path.write_text("{ not json")
    with pytest.raises(report.ReportError):
        report.read_record(path)


def test_static_fit_recovers_an_even_term():
    vd, current = cubic_sweep(2e-6, vos=1e-3)
    current = current + 3e-6 * (vd - 1e-3) ** 2
    curve = fit.static_curve(vd, current, 0.6)
    assert curve.coefficients[1] == pytest.approx(3e-6, rel=1e-3)
    assert curve.coefficients[2] == pytest.approx(2e-6, rel=1e-3)


def test_mismatch_splits_own_and_common_spread():
    own = [1.0, -1.0, 0.5, -0.5]
    records = [mismatch_record(index + 1, 50e-6 * (1 + 0.01 * value), 27e-12, 0, 50e-6 * (1 - 0.01 * value))
               for index, value in enumerate(own)]
    spread = report.mismatch(records)
    differences = [2 * (0.01 * value - (-0.01 * value)) / 2 for value in own]
    assert spread["g_sigma_pct"] == pytest.approx(100 * np.std(differences, ddof=1) / np.sqrt(2), rel=1e-3)
    assert spread["g_common_sigma_pct"] < 0.2 * spread["g_sigma_pct"]


def test_common_spread_cancels_in_dc_gain():
    model = biquad(0.707)
    common = draw_yield(model, 0.0, 0.0, 0.0, 500, 5, (0, 1e9), (-1, 1), g_common_sigma=0.02)
    own = draw_yield(model, 0.02, 0.0, 0.0, 500, 5, (0, 1e9), (-1, 1))
    assert common["dc_gain_db"].std() < 1e-6
    assert own["dc_gain_db"].std() > 0.1


# Netlist words of the model report

def netlist_run(folder, extracted, schematic):
    netlists = folder / "netlists"
    netlists.mkdir(parents=True)
    for cell in extracted:
        (netlists / f"{cell}.spice").write_text(f"* {cell} extracted by signoff\n")
    for cell in schematic:
        (netlists / f"{cell}.schematic.spice").write_text(f"* {cell}\n")
    return folder


def test_netlist_words(tmp_path):
    every = netlist_run(tmp_path / "every", report.LEAVES, [])
    core = netlist_run(tmp_path / "core", ["ortaf_gm_core"], report.LEAVES[1:])
    none = netlist_run(tmp_path / "none", [], report.LEAVES)
    assert report.netlist_words([every, every]) == "with every leaf block extracted"
    assert report.netlist_words([core]) == "with the extracted ortaf_gm_core and the other blocks as schematics"
    assert report.netlist_words([none]) == "with every block as a schematic"


@pytest.mark.parametrize("order", [0, 1])
def test_netlist_words_mixed_runs_fail(tmp_path, order):
    runs = [netlist_run(tmp_path / "every", report.LEAVES, []),
            netlist_run(tmp_path / "core", ["ortaf_gm_core"], report.LEAVES[1:])]
    with pytest.raises(report.ReportError, match="unlike the other runs"):
        report.netlist_words(runs if order == 0 else runs[::-1])


def test_netlist_words_missing_or_garbled(tmp_path):
    with pytest.raises(report.ReportError, match="is missing"):
        report.netlist_words([tmp_path / "absent"])
    garbled = netlist_run(tmp_path / "garbled", [], report.LEAVES)
    (garbled / "netlists" / "ortaf_cint.spice").write_text(".subckt ortaf_cint xp xn\n")
    with pytest.raises(report.ReportError, match="neither a schematic nor an extraction"):
        report.netlist_words([garbled])
