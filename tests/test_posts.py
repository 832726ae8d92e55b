"""Post script tests, end to end on written raw files"""

import numpy as np
import pytest

from signals import AMPLITUDE, FREQ, KNOWN_DBC, SECOND_DBC, THIRD_DBC, ngspice_grid

T0 = 2e-6
TAU = 1e-6
SWING = 0.9

POLE_LOW = 10e3
POLE_HIGH = 2e6

THD_ARGUMENTS = ["--vector", "vod", "--freq", "50e3", "--periods", "4"]
WAKE_ARGUMENTS = ["--vector", "vod", "--t0", "2e-6", "--band", "0.01", "--tail", "2e-6"]
LOGIC_ARGUMENTS = ["--vector", "vod", "--edge", "v(ena)", "--ready", "v(ready)", "--band", "0.01",
                   "--tail", "2e-6"]
ENA_AT = 2.3e-6
READY_AT = 12.54e-6
VCCD = 1.8
CMFB_ARGUMENTS = ["--vectors", "lx,ly", "--names", "x,y"]
FORMS = [True, False]
FORM_IDS = ["binary", "ascii"]


def transient(vectors):
    return {"title": "bench", "name": "Transient Analysis", "flags": "real",
            "vectors": [("time", "time", vectors.pop("time"))]
            + [(name, "voltage", array) for name, array in vectors.items()]}


def sweep_plot(freq, loops):
    return {"title": "bench", "name": "AC Analysis", "flags": "complex",
            "vectors": [("frequency", "frequency", freq)]
            + [(name, "notype", loop) for name, loop in loops.items()]}


def tone_plot():
    time = ngspice_grid(60e-6, 141e-6, 20e-9)
    phase = 2 * np.pi * FREQ * time
    vod = (AMPLITUDE * np.sin(phase)
           + AMPLITUDE * 10 ** (SECOND_DBC / 20) * np.cos(2 * phase + 0.4)
           - AMPLITUDE * 10 ** (THIRD_DBC / 20) * np.sin(3 * phase - 1.1))
    return transient({"time": time, "vod": vod, "vocm": 0.01 * np.ones(time.size)})


def step_plot(stop=40e-6):
    time = ngspice_grid(0, stop, 10e-9)
    vod = np.where(time > T0, SWING * (1 - np.exp(-(time - T0) / TAU)), 0.0)
    return transient({"time": time, "vod": vod})


def logic_step(time, start):
    # 1 ns edge, with a time point on each corner as ngspice puts one on a source's edge
    return VCCD * np.clip((time - start) / 1e-9, 0, 1)


def logic_plot(ready_at=READY_AT, ena_at=ENA_AT, stop=40e-6):
    corners = [ena_at, ena_at + 1e-9, ready_at, ready_at + 1e-9]
    time = np.union1d(ngspice_grid(0, stop, 10e-9), corners)
    vod = np.where(time > ena_at, SWING * (1 - np.exp(-(time - ena_at) / TAU)), 0.0)
    return transient({"time": time, "vod": vod, "v(ena)": logic_step(time, ena_at),
                      "v(ready)": logic_step(time, ready_at)})


def loop_plot(names=("lx", "ly")):
    freq = np.logspace(2, 9, 281)
    loops = {"lx": 100 / ((1 + 1j * freq / POLE_LOW) * (1 + 1j * freq / POLE_HIGH)),
             "ly": 1000 / (1 + 1j * freq / POLE_LOW) ** 2}
    return sweep_plot(freq, {name: loops[name] for name in names})


def two_pole_answer(gain, pole_low, pole_high):
    a = 1 / (pole_low * pole_high) ** 2
    b = 1 / pole_low ** 2 + 1 / pole_high ** 2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a))
    margin = 180 - np.degrees(np.arctan(crossover / pole_low) + np.arctan(crossover / pole_high))
    return crossover, margin


def form_name(stem, binary):
    return f"{stem}_{'binary' if binary else 'ascii'}.raw"


def assert_failed(result, script, message):
    code, figures, stdout, stderr = result
    assert code != 0, stdout
    assert figures == []
    assert "Traceback" not in stderr
    assert stderr.startswith(f"{script}: ")
    assert message in stderr


# Known figures

@pytest.mark.parametrize("binary", FORMS, ids=FORM_IDS)
def test_thd_post(cases, raw_writer, post, binary):
    name = form_name("thd", binary)
    raw_writer(cases / name, [tone_plot()], binary=binary)
    code, figures, stdout, stderr = post("thd_post", ["--raw", name, *THD_ARGUMENTS], signoff_dir=cases)
    assert code == 0, stderr
    assert [figure for figure, _ in figures] == ["thd_dbc", "amp_v"]
    assert figures[0][1] == pytest.approx(KNOWN_DBC, abs=0.05)
    assert figures[1][1] == pytest.approx(AMPLITUDE, rel=1e-4)


@pytest.mark.parametrize("binary", FORMS, ids=FORM_IDS)
def test_wake_post(cases, raw_writer, post, binary):
    name = form_name("wake", binary)
    raw_writer(cases / name, [step_plot()], binary=binary)
    code, figures, stdout, stderr = post("wake_post", ["--raw", name, *WAKE_ARGUMENTS], signoff_dir=cases)
    assert code == 0, stderr
    assert figures == [("wake_us", pytest.approx(1e6 * TAU * np.log(100), rel=1e-4))]


def test_wake_post_given_final(cases, raw_writer, post):
    path = raw_writer(cases / "wake_final.raw", [step_plot()])
    arguments = ["--raw", str(path), "--t0", "2e-6", "--band", "0.05", "--final", str(SWING)]
    code, figures, stdout, stderr = post("wake_post", arguments)
    assert code == 0, stderr
    assert figures == [("wake_us", pytest.approx(1e6 * TAU * np.log(20), rel=1e-4))]


@pytest.mark.parametrize("binary", FORMS, ids=FORM_IDS)
def test_wake_post_logic_edges(cases, raw_writer, post, binary):
    name = form_name("wake_logic", binary)
    raw_writer(cases / name, [logic_plot()], binary=binary)
    code, figures, stdout, stderr = post("wake_post", ["--raw", name, *LOGIC_ARGUMENTS], signoff_dir=cases)
    assert code == 0, stderr
    # both edges are read at half of VCCD, 0.5 ns into their ramps, and vod starts with the ramp
    settle = TAU * np.log(100)
    assert figures == [("wake_us", pytest.approx(1e6 * (settle - 0.5e-9), rel=1e-5)),
                       ("ready_margin_us", pytest.approx(1e6 * (READY_AT + 0.5e-9 - ENA_AT - settle), rel=1e-5))]


def test_wake_post_ready_before_settling(cases, raw_writer, post):
    ready_at = ENA_AT + 3e-6
    path = raw_writer(cases / "wake_ready_early.raw", [logic_plot(ready_at=ready_at)])
    code, figures, stdout, stderr = post("wake_post", ["--raw", path.name, *LOGIC_ARGUMENTS], signoff_dir=cases)
    assert code == 0, stderr
    assert figures[1] == ("ready_margin_us", pytest.approx(1e6 * (3e-6 + 0.5e-9 - TAU * np.log(100)), rel=1e-5))
    assert figures[1][1] < 0


def test_wake_post_edge_moves_the_start(cases, raw_writer, post):
    path = raw_writer(cases / "wake_late_ena.raw", [logic_plot(ena_at=4.1e-6)])
    code, figures, stdout, stderr = post("wake_post", ["--raw", path.name, *LOGIC_ARGUMENTS], signoff_dir=cases)
    assert code == 0, stderr
    assert figures[0] == ("wake_us", pytest.approx(1e6 * (TAU * np.log(100) - 0.5e-9), rel=1e-5))


@pytest.mark.parametrize("vector", ["v(ena)", "v(ready)"])
def test_wake_post_logic_never_rises(cases, raw_writer, post, vector):
    plot = logic_plot()
    plot["vectors"] = [(name, kind, np.zeros(array.size) if name == vector else array)
                       for name, kind, array in plot["vectors"]]
    path = raw_writer(cases / "wake_flat_logic.raw", [plot])
    assert_failed(post("wake_post", ["--raw", path.name, *LOGIC_ARGUMENTS], signoff_dir=cases),
                  "wake_post", "below the high level")


def test_wake_post_ready_pulses(cases, raw_writer, post):
    plot = logic_plot()
    time = plot["vectors"][0][2]
    pulse = logic_step(time, 6e-6) - logic_step(time, 6.2e-6)
    plot["vectors"] = [(name, kind, array + pulse if name == "v(ready)" else array)
                       for name, kind, array in plot["vectors"]]
    path = raw_writer(cases / "wake_ready_pulse.raw", [plot])
    assert_failed(post("wake_post", ["--raw", path.name, *LOGIC_ARGUMENTS], signoff_dir=cases),
                  "wake_post", "expected one rising edge")


def test_wake_post_missing_ready(cases, raw_writer, post):
    plot = logic_plot()
    plot["vectors"] = [vector for vector in plot["vectors"] if vector[0] != "v(ready)"]
    path = raw_writer(cases / "wake_no_ready.raw", [plot])
    assert_failed(post("wake_post", ["--raw", path.name, *LOGIC_ARGUMENTS], signoff_dir=cases),
                  "wake_post", "no plot holds")


@pytest.mark.parametrize("binary", FORMS, ids=FORM_IDS)
def test_cmfb_post(cases, raw_writer, post, binary):
    name = form_name("cmfb", binary)
    raw_writer(cases / name, [step_plot(), loop_plot()], binary=binary)
    code, figures, stdout, stderr = post("cmfb_post", ["--raw", name, *CMFB_ARGUMENTS], signoff_dir=cases)
    assert code == 0, stderr
    crossover_x, margin_x = two_pole_answer(100, POLE_LOW, POLE_HIGH)
    crossover_y, margin_y = two_pole_answer(1000, POLE_LOW, POLE_LOW)
    assert figures == [
        ("pm_deg", pytest.approx(margin_x, abs=0.05)),
        ("fc_khz_x", pytest.approx(crossover_x / 1e3, rel=1e-3)),
        ("pm_deg", pytest.approx(margin_y, abs=0.05)),
        ("fc_khz_y", pytest.approx(crossover_y / 1e3, rel=1e-3)),
    ]


# Broken inputs

SCRIPTS = {
    "thd_post": (tone_plot, THD_ARGUMENTS),
    "wake_post": (step_plot, WAKE_ARGUMENTS),
    "cmfb_post": (loop_plot, CMFB_ARGUMENTS),
}


@pytest.mark.parametrize("binary", FORMS, ids=FORM_IDS)
@pytest.mark.parametrize("script", list(SCRIPTS))
def test_truncated_raw(cases, raw_writer, post, script, binary):
    plot, arguments = SCRIPTS[script]
    path = raw_writer(cases / form_name(f"{script}_cut", binary), [plot()], binary=binary)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) * 2 // 3])
    assert_failed(post(script, ["--raw", path.name, *arguments], signoff_dir=cases), script, "truncated")


@pytest.mark.parametrize("script", list(SCRIPTS))
def test_missing_raw(cases, post, script):
    _, arguments = SCRIPTS[script]
    assert not (cases / "absent.raw").exists()
    assert_failed(post(script, ["--raw", "absent.raw", *arguments], signoff_dir=cases), script, "No such file")


@pytest.mark.parametrize("script", list(SCRIPTS))
def test_missing_vector(cases, raw_writer, post, script):
    plot, arguments = SCRIPTS[script]
    plot = plot()
    missing = "ly" if script == "cmfb_post" else "vod"
    plot["vectors"] = [vector for vector in plot["vectors"] if vector[0] != missing]
    path = raw_writer(cases / f"{script}_no_vector.raw", [plot])
    assert_failed(post(script, ["--raw", path.name, *arguments], signoff_dir=cases), script, "no plot holds")


@pytest.mark.parametrize("binary", FORMS, ids=FORM_IDS)
@pytest.mark.parametrize("script", list(SCRIPTS))
def test_non_finite_value(cases, raw_writer, post, script, binary):
    plot, arguments = SCRIPTS[script]
    plot = plot()
    name, kind, array = plot["vectors"][-1 if script == "cmfb_post" else 1]
    array = array.copy()
    array[len(array) * 3 // 4] = np.nan
    plot["vectors"] = [(name, kind, array) if vector[0] == name else vector for vector in plot["vectors"]]
    path = raw_writer(cases / form_name(f"{script}_nan", binary), [plot], binary=binary)
    assert_failed(post(script, ["--raw", path.name, *arguments], signoff_dir=cases), script, "non-finite")


def test_thd_post_too_few_periods(cases, raw_writer, post):
    path = raw_writer(cases / "thd_short.raw", [tone_plot()])
    arguments = ["--raw", path.name, "--vector", "vod", "--freq", "50e3", "--periods", "5"]
    assert_failed(post("thd_post", arguments, signoff_dir=cases), "thd_post", "periods, 5 asked for")


def test_wake_post_ends_outside_band(cases, raw_writer, post):
    path = raw_writer(cases / "wake_short.raw", [step_plot(stop=5e-6)])
    arguments = ["--raw", path.name, "--t0", "2e-6", "--band", "0.01", "--final", str(SWING)]
    assert_failed(post("wake_post", arguments, signoff_dir=cases), "wake_post", "ends outside the band")


def test_cmfb_post_one_bad_loop_prints_nothing(cases, raw_writer, post):
    plot = loop_plot()
    name, kind, loop = plot["vectors"][2]
    plot["vectors"][2] = (name, kind, -loop)
    path = raw_writer(cases / "cmfb_inverted.raw", [plot])
    assert_failed(post("cmfb_post", ["--raw", path.name, *CMFB_ARGUMENTS], signoff_dir=cases),
                  "cmfb_post", "loop y (ly)")


def test_cmfb_post_real_plot(cases, raw_writer, post):
    freq = np.logspace(2, 9, 281)
    plot = {"title": "bench", "name": "DC transfer characteristic", "flags": "real",
            "vectors": [("frequency", "frequency", freq), ("lx", "notype", 100 / (1 + freq / POLE_LOW)),
                        ("ly", "notype", 100 / (1 + freq / POLE_LOW))]}
    path = raw_writer(cases / "cmfb_real.raw", [plot])
    assert_failed(post("cmfb_post", ["--raw", path.name, *CMFB_ARGUMENTS], signoff_dir=cases),
                  "cmfb_post", "not an AC sweep")
