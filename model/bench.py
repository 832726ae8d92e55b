#!/usr/bin/env python3
"""ORTAF model bench"""

import json
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import rawfile  # noqa: E402
from model import fit  # noqa: E402
from model.ortaf_model import Filter, ModelError, Stage  # noqa: E402

BLOCKS_DECK = ROOT / "model" / "decks" / "blocks.sp"
FILTER_DECK = ROOT / "benches" / "ac.sp"
LOOPS = ROOT / "spice" / "ortaf.spice"
PARAMS = "model_params.json"
RANGE_1M_SUFFIX = "_1m"

# fit settings
# The small-signal model takes G from a fit over +-LEAST_SPAN. Each THD amplitude
# gets its own static fit over 1.1 times its peak, because one polynomial can't
# follow the curve both within the pair's range and past it.
HEADROOM = 1.1
LEAST_SPAN = 0.12
PHASE_BAND = (50e3, 5e6)
CAP_BAND = (100e3, 2e6)
LOAD_AT = 500e3
LOW = 10e3
NOISE_WHITE = (200e3, 2e6)
NOISE_FLICKER_AT = 1e3
THD_FREQ = 50e3
THD_VPPD = 1.0

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    values = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"{name} names no file: {values[name]}")
    return values


def netlist_cells(path):
    cells = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            cells.add(words[1].lower())
    return cells


def compose(deck, header, netlist, cells, params=None):
    """The deck's title, then the kit header and the cells, then its own lines.

    The deck's includes of listed cells are dropped, since the netlist holds
    them, and its other includes are made absolute. params go in as one .param
    line ahead of .end, where they override the deck's own.
    """
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise BenchError(f"{deck} is empty")
    body = [lines[0], ".option num_threads=1", f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".option" and "num_threads=1" in line:
            continue
        if words and words[0].lower() == ".include":
            target = Path(words[1])
            if target.stem.lower() in cells:
                continue
            if not target.is_absolute():
                target = ROOT / target
            line = f".include {target}"
        body.append(line)
    if params:
        ends = [index for index, line in enumerate(body) if line.split()[:1] == [".end"]]
        if not ends:
            raise BenchError(f"{deck} has no .end line")
        values = " ".join(f"{name}={value}" for name, value in params.items())
        body.insert(ends[-1], f".param {values}")
    return "\n".join(body) + "\n"


def simulate(folder, name, text):
    deck = Path(folder) / f"{name}.cir"
    deck.write_text(text)
    print(f"model: ngspice {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=1200)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}), see {name}.log")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "aborted" in lowered or "singular matrix" in lowered:
            raise BenchError(f"ngspice reported '{line.strip()}' on {deck}")
    return log


def figures(log, names):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the filter deck printed no {', '.join(missing)}")
    for name in names:
        if not np.isfinite(found[name]):
            raise BenchError(f"the filter deck printed {name} = {found[name]}")
    return {name: found[name] for name in names}


def one_plot(folder, name, vectors):
    plots = rawfile.read(Path(folder) / name)
    return rawfile.plot_with(plots, vectors)


def differential(plot, plus, minus):
    return plot.vector(plus) - plot.vector(minus)


def fit_blocks(folder, suffix=""):
    """Every model parameter of one transconductor and of the node loads.

    suffix picks the AC runs of one range (blocks_ac_in_1m.raw with "_1m"). The
    static curve, the noise and the input admittance of X's CMFBs, which don't
    switch with RANGE, come from the runs of the 500 kHz range in both.
    """
    # static curve and offset
    dc = one_plot(folder, "blocks_dc.raw", ["i(vmgp)", "i(vmgn)", "v(inp)", "v(inn)"])
    vd = differential(dc, "v(inp)", "v(inn)").real
    current = -differential(dc, "i(vmgp)", "i(vmgn)").real
    curve = fit.static_curve(vd, current, LEAST_SPAN)

    # transconductance and excess phase, outputs at AC ground
    names_in = ["frequency", "i(vmgp)", "i(vmgn)", "i(vmip)", "i(vmin)", "v(inp)", "v(inn)",
                "i(vop2)", "i(von2)", "v(inp2)", "v(inn2)",
                "i(vmcxp)", "i(vmcxn)", "i(vmcyp)", "i(vmcyn)", "i(vmpxp)", "i(vmpxn)",
                "i(vmpyp)", "i(vmpyn)", "i(vmlp)", "i(vmln)"]
    ac_in = one_plot(folder, f"blocks_ac_in{suffix}.raw", names_in)
    if not ac_in.is_complex:
        raise BenchError(f"blocks_ac_in{suffix}.raw is not an AC plot")
    freq = ac_in.vector("frequency").real
    vin = differential(ac_in, "v(inp)", "v(inn)")
    transconductance = -differential(ac_in, "i(vmgp)", "i(vmgn)") / vin
    low = np.argmin(np.abs(freq - LOW))
    g_ac = float(np.abs(transconductance[low]))
    second = differential(ac_in, "i(vop2)", "i(von2)") / differential(ac_in, "v(inp2)", "v(inn2)")
    g_second = float(np.abs(second[low]))
    excess = fit.excess_phase(freq, transconductance, g_ac, PHASE_BAND)
    g_in, c_in = fit.admittance(freq, differential(ac_in, "i(vmip)", "i(vmin)") / vin, CAP_BAND, LOW)

    # node loads, driven with 1 V differential
    c_mim_x = fit.admittance(freq, differential(ac_in, "i(vmcxp)", "i(vmcxn)"), CAP_BAND, LOW)[1]
    c_mim_y = fit.admittance(freq, differential(ac_in, "i(vmcyp)", "i(vmcyn)"), CAP_BAND, LOW)[1]
    g_park_x, c_park_x = fit.admittance(freq, differential(ac_in, "i(vmpxp)", "i(vmpxn)"), CAP_BAND, LOW)
    g_park_y, c_park_y = fit.admittance(freq, differential(ac_in, "i(vmpyp)", "i(vmpyn)"), CAP_BAND, LOW)
    load_r, load_c = fit.series_rc(freq, differential(ac_in, "i(vmlp)", "i(vmln)"), LOAD_AT)

    # output admittance of the transconductor and input admittance of the CMFB
    names_out = ["frequency", "i(vmgp)", "i(vmgn)", "i(vmfp)", "i(vmfn)"]
    ac_out = one_plot(folder, f"blocks_ac_out{suffix}.raw", names_out)
    freq_out = ac_out.vector("frequency").real
    g_out, c_out = fit.admittance(freq_out, differential(ac_out, "i(vmgp)", "i(vmgn)"), CAP_BAND, LOW)
    g_cmfb, c_cmfb = fit.admittance(freq_out, differential(ac_out, "i(vmfp)", "i(vmfn)"), CAP_BAND, LOW)

    # X's CMFBs stay in the 500 kHz state
    ac_wide = one_plot(folder, "blocks_ac_out.raw", names_out) if suffix else ac_out
    g_cmfb_x, c_cmfb_x = fit.admittance(ac_wide.vector("frequency").real,
                                        differential(ac_wide, "i(vmfp)", "i(vmfn)"), CAP_BAND, LOW)

    # input-referred noise
    noise = one_plot(folder, "blocks_noise.raw", ["frequency", "inoise_spectrum"])
    noise_white, noise_corner = fit.noise_density(noise.vector("frequency").real,
                                                  noise.vector("inoise_spectrum").real,
                                                  NOISE_WHITE, NOISE_FLICKER_AT)

    # estimated wire loads of the filter level
    wires = fit.wire_loads(LOOPS, "ortaf_loops", ["xp", "outp"])

    params = {
        "g": curve.g, "g_ac": g_ac, "g_second": g_second, "curve": curve.as_dict(),
        "sweep": {"vd": vd.tolist(), "current": current.tolist()},
        "excess_form": excess.form, "tau": excess.tau, "excess_residual": excess.residual,
        "g_out": g_out, "c_out": c_out, "g_in": g_in, "c_in": c_in, "g_cmfb": g_cmfb, "c_cmfb": c_cmfb,
        "g_cmfb_x": g_cmfb_x, "c_cmfb_x": c_cmfb_x,
        "c_mim_x": c_mim_x, "c_mim_y": c_mim_y, "c_park_x": c_park_x, "c_park_y": c_park_y,
        "g_park_x": g_park_x, "g_park_y": g_park_y, "c_wire_x": wires["xp"], "c_wire_y": wires["outp"],
        "load_r": load_r, "load_c": load_c,
        "noise_white": noise_white, "noise_corner": noise_corner,
    }
    check(params)
    return params


def check(params):
    for name, value in params.items():
        if isinstance(value, float) and not np.isfinite(value):
            raise BenchError(f"fitted {name} is {value}")
    positive = ("g", "g_ac", "g_second", "c_out", "c_in", "c_cmfb", "c_cmfb_x", "c_mim_x", "c_mim_y",
                "c_park_x", "c_park_y", "load_c", "noise_white", "g_out")
    for name in positive:
        if not params[name] > 0:
            raise BenchError(f"fitted {name} = {params[name]:.4g} is not positive")
    if abs(params["g_ac"] / params["g"] - 1) > 0.01:
        raise BenchError(f"G from the AC run ({params['g_ac']:.5g}) and the DC sweep ({params['g']:.5g}) "
                         "differ by more than 1 %")
    if abs(params["g_second"] / params["g_ac"] - 1) > 0.05:
        raise BenchError(f"the second transconductor's G ({params['g_second']:.5g}) is more than 5 % "
                         f"from the first's ({params['g_ac']:.5g})")
    if params["excess_residual"] > 0.01:
        raise BenchError(f"excess phase fit leaves {params['excess_residual']:.3g} of G")


def node_totals(params):
    """C1 and C2 per side, without the ADC load, and the conductance on each node."""
    c1_parts = {
        "mim": params["c_mim_x"], "g1_g4_out": 2 * params["c_out"], "g2_in": params["c_in"],
        "cmfb_in": 2 * params["c_cmfb_x"], "park": params["c_park_x"], "wire": params["c_wire_x"],
    }
    c2_parts = {
        "mim": params["c_mim_y"], "g2_g3_out": 2 * params["c_out"], "g3_g4_in": 2 * params["c_in"],
        "cmfb_in": 2 * params["c_cmfb"], "park": params["c_park_y"], "wire": params["c_wire_y"],
    }
    gx = 2 * params["g_out"] + params["g_in"] + 2 * params["g_cmfb_x"] + params["g_park_x"]
    gy = 2 * params["g_out"] + 2 * params["g_in"] + 2 * params["g_cmfb"] + params["g_park_y"]
    return c1_parts, c2_parts, gx, gy


def span_for(vppd):
    return max(LEAST_SPAN, HEADROOM * vppd / 2)


def build(params, curve=None):
    """The filter of four equal transconductors, with the fitted curve or another one."""
    c1_parts, c2_parts, gx, gy = node_totals(params)
    curve = curve.as_dict() if curve is not None else params["curve"]
    stage = Stage(tuple(curve["coefficients"]), curve["vos"], params["tau"], params["excess_form"],
                  params["noise_white"], params["noise_corner"], curve["span"])
    return Filter([stage] * 4, sum(c1_parts.values()), sum(c2_parts.values()), gx, gy,
                  params["load_r"], params["load_c"])


def thd_curve(params, amplitudes_vppd, freq=THD_FREQ, strict=True):
    """Model THD against amplitude, each amplitude with its own static fit.

    Every amplitude is solved in one run, each with its own curve. With strict
    False, an amplitude whose curve can't be fitted or whose nodes swing past
    the fit gives None and its reason instead of an error.
    """
    vd = np.asarray(params["sweep"]["vd"])
    current = np.asarray(params["sweep"]["current"])
    curves, reasons = [], []
    for amplitude in amplitudes_vppd:
        try:
            curves.append(fit.static_curve(vd, current, span_for(amplitude)))
            reasons.append("")
        except fit.FitError as error:
            if strict:
                raise
            curves.append(None)
            reasons.append(f"{amplitude:g} Vppd: {error}")

    # solve the fitted amplitudes together
    solved = [index for index, curve in enumerate(curves) if curve is not None]
    values = [None] * len(curves)
    if solved:
        order = max(len(curves[index].coefficients) for index in solved)
        table = np.zeros((len(solved), order))
        for row, index in enumerate(solved):
            table[row, :len(curves[index].coefficients)] = curves[index].coefficients
        spans = np.array([curves[index].span for index in solved])
        vos = curves[solved[0]].vos
        base = build(params)
        stage = replace(base.stages[0], coefficients=table, vos=vos, span=spans)
        model = replace(base, stages=[stage] * 4)
        amplitudes = [amplitudes_vppd[index] for index in solved]
        try:
            for index, value in zip(solved, model.thd(amplitudes, freq)):
                values[index] = float(value)
        except ModelError:
            if strict:
                raise
            for index in solved:
                single = replace(stage, coefficients=curves[index].coefficients, span=curves[index].span)
                try:
                    values[index] = float(replace(base, stages=[single] * 4).thd([amplitudes_vppd[index]], freq)[0])
                except ModelError as error:
                    reasons[index] = f"{amplitudes_vppd[index]:g} Vppd: {error}"
    return values if strict else (values, reasons)


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    cells = netlist_cells(env["SIGNOFF_NETLIST"])
    if "ortaf_gm_core" not in cells:
        raise BenchError("the netlist holds no ortaf_gm_core")
    print(f"model: corner {env['SIGNOFF_CORNER']}, cells {', '.join(sorted(cells))}", flush=True)

    # block sweeps and fit
    simulate(folder, "blocks", compose(BLOCKS_DECK, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], cells))
    params = fit_blocks(folder)
    model = build(params)
    c1_parts, c2_parts, gx, gy = node_totals(params)
    print(f"model: G {1e6 * params['g']:.3f} uA/V, C1 {1e12 * model.c1:.3f} pF, "
          f"C2 {1e12 * model.c2:.3f} pF plus {1e12 * model.load_c:.3f} pF load", flush=True)

    # whole filter on transistors
    log = simulate(folder, "filter_ac", compose(FILTER_DECK, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], cells))
    transistor = figures(log, ["f0_khz", "dc_gain_db", "q"])
    if transistor["f0_khz"] <= 0:
        raise BenchError(f"transistor f0 of {transistor['f0_khz']} kHz")

    # model figures
    f0_khz = model.f0() / 1e3
    q = model.q()
    dc_gain_db = model.dc_gain_db()
    thd_dbc = thd_curve(params, [THD_VPPD])[0]
    noise_uv = 1e6 * model.output_noise()
    error_pct = 100 * (f0_khz - transistor["f0_khz"]) / transistor["f0_khz"]

    # 1 MHz range, from its own AC runs of the blocks and of the filter
    params_1m = fit_blocks(folder, RANGE_1M_SUFFIX)
    model_1m = build(params_1m)
    print(f"model: 1 MHz range, C1 {1e12 * model_1m.c1:.3f} pF, "
          f"C2 {1e12 * model_1m.c2:.3f} pF plus {1e12 * model_1m.load_c:.3f} pF load", flush=True)
    log_1m = simulate(folder, "filter_ac_1m", compose(FILTER_DECK, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                                       cells, {"range": 1}))
    transistor_1m = figures(log_1m, ["f0_khz", "dc_gain_db", "q"])
    if transistor_1m["f0_khz"] <= 0:
        raise BenchError(f"transistor f0 of {transistor_1m['f0_khz']} kHz in the 1 MHz range")
    f0_1m_khz = model_1m.f0() / 1e3
    q_1m = model_1m.q()
    error_1m_pct = 100 * (f0_1m_khz - transistor_1m["f0_khz"]) / transistor_1m["f0_khz"]
    for name, value in (("f0_khz", f0_khz), ("q", q), ("dc_gain_db", dc_gain_db), ("thd_dbc", thd_dbc),
                        ("vn_uvrms", noise_uv), ("f0_1m_khz", f0_1m_khz), ("q_1m", q_1m)):
        if not np.isfinite(value):
            raise BenchError(f"model {name} is {value}")

    record = {
        "corner": env["SIGNOFF_CORNER"],
        "seed": os.environ.get("SIGNOFF_SEED", ""),
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd": os.environ.get("SIGNOFF_VDD", ""),
        "temp": os.environ.get("SIGNOFF_TEMP", ""),
        "cells": sorted(cells),
        "params": params,
        "c1": model.c1, "c2": model.c2, "gx": gx, "gy": gy,
        "c1_parts": c1_parts, "c2_parts": c2_parts,
        "model": {"f0_khz": f0_khz, "q": q, "dc_gain_db": dc_gain_db, "thd_dbc": thd_dbc, "vn_uvrms": noise_uv},
        "transistor": transistor,
        "f0_err_pct": error_pct,
        "range_1m": {
            "params": {name: value for name, value in params_1m.items() if name != "sweep"},
            "c1": model_1m.c1, "c2": model_1m.c2,
            "model": {"f0_khz": f0_1m_khz, "q": q_1m},
            "transistor": transistor_1m,
            "f0_err_pct": error_1m_pct,
        },
    }
    (folder / PARAMS).write_text(json.dumps(record, indent=1) + "\n")

    print(f"f0_khz = {f0_khz:.4f}")
    print(f"q = {q:.5f}")
    print(f"dc_gain_db = {dc_gain_db:.6f}")
    print(f"thd_dbc = {thd_dbc:.3f}")
    print(f"vn_uvrms = {noise_uv:.3f}")
    print(f"g_uav = {1e6 * params['g']:.4f}")
    print(f"vos_uv = {1e6 * params['curve']['vos']:.4g}")
    print(f"c1_pf = {1e12 * model.c1:.4f}")
    print(f"c2_pf = {1e12 * (model.c2 + model.load_c):.4f}")
    print(f"f0_transistor_khz = {transistor['f0_khz']:.4f}")
    print(f"q_transistor = {transistor['q']:.5f}")
    print(f"dc_gain_transistor_db = {transistor['dc_gain_db']:.6f}")
    print(f"f0_err_signed_pct = {error_pct:.4f}")
    print(f"f0_err_pct = {abs(error_pct):.4f}")
    print(f"f0_1m_khz = {f0_1m_khz:.4f}")
    print(f"q_1m = {q_1m:.5f}")
    print(f"c1_1m_pf = {1e12 * model_1m.c1:.4f}")
    print(f"c2_1m_pf = {1e12 * (model_1m.c2 + model_1m.load_c):.4f}")
    print(f"f0_transistor_1m_khz = {transistor_1m['f0_khz']:.4f}")
    print(f"q_transistor_1m = {transistor_1m['q']:.5f}")
    print(f"f0_err_1m_signed_pct = {error_1m_pct:.4f}")
    print(f"f0_err_1m_pct = {abs(error_1m_pct):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, ModelError, rawfile.RawFileError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
