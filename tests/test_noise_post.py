"""Noise summary split and its post script"""

import math

import pytest

from meas.noise import NoiseError, without_instance

SWITCH = "onoise_total.m.xdut.xl.xc.xsxp.msky130_fd_pr__nfet_g5v0d10v5"
GAIN = "onoise_total.m.xdut.xl.xg1.xcore.x3.msky130_fd_pr__nfet_g5v0d10v5"

# 3000 uV^2 in all, of which the switch gives -4 uV^2 and the pair 3004 uV^2
KNOWN = {
    "onoise_total": 3000e-12,
    "inoise_total": 1.0,
    SWITCH: -4e-12,
    SWITCH + ".id": -5e-12,
    SWITCH + ".1overf": 1e-12,
    GAIN: 3004e-12,
    GAIN + ".id": 3000e-12,
    GAIN + ".1overf": 4e-12,
}


def summary(vectors):
    return {"title": "bench", "name": "Integrated Noise - V^2 or A^2", "flags": "real",
            "vectors": [(name, "voltage^2", [value]) for name, value in vectors.items()]}


def test_leaves_out_the_instance():
    split = without_instance(KNOWN, "xdut.xl.xc")
    assert split.devices == 1
    assert split.left_out_v2 == pytest.approx(-4e-12, rel=1e-12)
    assert split.rest_v2 == pytest.approx(3004e-12, rel=1e-12)


def test_other_instance_is_its_own():
    # leaving out the transconductor leaves the switch's negative share alone
    with pytest.raises(NoiseError, match="no positive noise"):
        without_instance(KNOWN, "xdut.xl.xg1")


def test_instance_path_is_matched_whole():
    # xdut.xl.x is a prefix of xdut.xl.xc's name, but no instance of its own
    with pytest.raises(NoiseError, match="no device contribution"):
        without_instance(KNOWN, "xdut.xl.x")


def test_sources_must_add_up():
    wrong = dict(KNOWN, **{SWITCH: -8e-12})
    with pytest.raises(NoiseError, match="their sources"):
        without_instance(wrong, "xdut.xl.xc")


def test_missing_total():
    vectors = {name: value for name, value in KNOWN.items() if name != "onoise_total"}
    with pytest.raises(NoiseError, match="no vector onoise_total"):
        without_instance(vectors, "xdut.xl.xc")


def test_not_a_number():
    with pytest.raises(NoiseError, match="nan"):
        without_instance(dict(KNOWN, onoise_total=math.nan), "xdut.xl.xc")


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_post_script(cases, raw_writer, post, binary):
    path = raw_writer(cases / ("summary_%s.raw" % ("binary" if binary else "ascii")), [summary(KNOWN)], binary=binary)
    code, figures, stdout, stderr = post("noise_post", ["--raw", path.name, "--instance", "xdut.xl.xc"],
                                         signoff_dir=cases)
    assert code == 0, stderr
    assert figures == [("vn_uvrms", pytest.approx(math.sqrt(3004), abs=1e-4))]
    assert "1 devices under xdut.xl.xc" in stdout


def test_post_script_missing_raw(cases, post):
    code, figures, _, stderr = post("noise_post", ["--raw", "absent.raw", "--instance", "xdut.xl.xc"],
                                    signoff_dir=cases)
    assert code != 0 and not figures
    assert stderr.startswith("noise_post: ")


def test_post_script_truncated_raw(cases, raw_writer, post):
    path = raw_writer(cases / "summary_cut.raw", [summary(KNOWN)])
    path.write_bytes(path.read_bytes()[:-12])
    code, figures, _, stderr = post("noise_post", ["--raw", path.name, "--instance", "xdut.xl.xc"],
                                    signoff_dir=cases)
    assert code != 0 and not figures
    assert "noise_post: " in stderr


def test_post_script_refuses_a_sweep(cases, raw_writer, post):
    sweep = summary(KNOWN)
    sweep["vectors"] = [(name, kind, values * 2) for name, kind, values in sweep["vectors"]]
    path = raw_writer(cases / "summary_sweep.raw", [sweep])
    code, figures, _, stderr = post("noise_post", ["--raw", path.name, "--instance", "xdut.xl.xc"],
                                    signoff_dir=cases)
    assert code != 0 and not figures
    assert "no integrated noise summary" in stderr
