# ============================================================================
# test_noise_post.py  Noise integration with double sampling
# ============================================================================

import math

import numpy as np
import pytest

from bench import noise_post, rawfile


def one_pole(frequency, floor, corner):
    return floor / np.sqrt(1 + (frequency / corner) ** 2)


def test_cds_of_one_pole_matches_closed_form():
    frequency = np.logspace(0, 10, 401)
    floor, corner, delta_t = 1e-7, 1e6, 4.4e-6
    exact = 2 * floor**2 * (math.pi * corner / 2) * (1 - math.exp(-2 * math.pi * corner * delta_t))
    assert noise_post.cds_power(frequency, one_pole(frequency, floor, corner), delta_t) == pytest.approx(exact, rel=0.02)


def test_cds_removes_slow_noise():
    frequency = np.logspace(0, 9, 361)
    slow = one_pole(frequency, 1e-5, 100.0)
    ratio = noise_post.cds_power(frequency, slow, 4.4e-6) / noise_post.once_power(frequency, slow)
    assert ratio == pytest.approx(4 * math.pi * 100.0 * 4.4e-6, rel=0.05)


def test_cds_of_fast_white_noise_doubles_it():
    frequency = np.logspace(0, 9, 361)
    white = one_pole(frequency, 1e-8, 1e8)
    once = noise_post.once_power(frequency, white)
    assert noise_post.cds_power(frequency, white, 4.4e-6) == pytest.approx(2 * once, rel=0.03)


def test_bad_grid_or_density_fails():
    frequency = np.array([1.0, 10.0, 5.0])
    with pytest.raises(ValueError):
        noise_post.cds_power(frequency, np.ones(3), 1e-6)
    with pytest.raises(ValueError):
        noise_post.cds_power(np.array([1.0, 10.0, 100.0]), np.array([1.0, np.nan, 1.0]), 1e-6)


def vectors(first, second):
    frequency = np.logspace(0, 8, 81)
    parts = {
        "onoise_n.xamp.xm1.nsg13_lv_nmos": one_pole(frequency, first, 1e6),
        "onoise_n.xamp.xm1.nsg13_lv_nmos_flicker": one_pole(frequency, first, 1e6),
        "onoise_n.xpixel.xsf.nsg13_hv_nmos": one_pole(frequency, second, 1e6),
        "onoise_r7": one_pole(frequency, second, 1e6),
        "onoise_r7_thermal": one_pole(frequency, second, 1e6),
    }
    total = np.sqrt(sum(parts[name] ** 2 for name in ("onoise_n.xamp.xm1.nsg13_lv_nmos", "onoise_n.xpixel.xsf.nsg13_hv_nmos", "onoise_r7")))
    return {"frequency": frequency, **parts, "onoise_spectrum": total}


def test_parts_are_grouped_by_instance_and_not_double_counted():
    found = vectors(2e-7, 1e-7)
    parts = noise_post.chain_parts(found, 8.0, 4.4e-6, noise_post.GROUPS)
    assert set(parts) == {"amplifier", "pixel", "other"}
    assert parts["amplifier"] == pytest.approx(4 * parts["pixel"], rel=1e-6)
    swapped = noise_post.chain_parts(vectors(1e-7, 2e-7), 8.0, 4.4e-6, noise_post.GROUPS)
    assert swapped["pixel"] == pytest.approx(4 * swapped["amplifier"], rel=1e-6)


def test_gain_divides_power():
    found = vectors(2e-7, 1e-7)
    one = noise_post.chain_parts(found, 1.0, 4.4e-6, noise_post.GROUPS)
    eight = noise_post.chain_parts(found, 8.0, 4.4e-6, noise_post.GROUPS)
    assert one["amplifier"] == pytest.approx(64 * eight["amplifier"])


def test_parts_that_do_not_add_up_fail():
    found = vectors(2e-7, 1e-7)
    found["onoise_spectrum"] = found["onoise_spectrum"] * 1.5
    with pytest.raises(ValueError):
        noise_post.chain_parts(found, 8.0, 4.4e-6, noise_post.GROUPS)


def test_decision_counts_fast_white_noise_once():
    frequency = np.logspace(0, 9, 361)
    white = one_pole(frequency, 1e-8, 1e8)
    once = noise_post.once_power(frequency, white)
    assert noise_post.decision_power(frequency, white, 5e-6) == pytest.approx(once, rel=0.03)


def test_decision_cuts_slow_noise():
    frequency = np.logspace(0, 9, 361)
    slow = one_pole(frequency, 1e-5, 100.0)
    decision = noise_post.decision_power(frequency, slow, 5e-6)
    assert decision < 1e-2 * noise_post.once_power(frequency, slow)
    assert decision < noise_post.cds_power(frequency, slow, 5e-6)


def test_decision_of_white_noise_below_the_corner_has_a_known_answer():
    # White noise flat to 10 kHz and nothing above: the whole band lies under
    # 1/(6 dt), so the power is the integral of 4 sin^2(pi f dt).
    frequency = np.linspace(1.0, 1e4, 20001)
    density = np.full_like(frequency, 1e-6)
    delta_t = 5e-6
    exact = 1e-12 * (2 * (1e4 - 1) - (np.sin(2 * np.pi * 1e4 * delta_t) - np.sin(2 * np.pi * delta_t)) / (np.pi * delta_t))
    assert noise_post.decision_power(frequency, density, delta_t) == pytest.approx(exact, rel=1e-3)


def test_decision_bad_density_fails():
    frequency = np.logspace(0, 9, 10)
    with pytest.raises(ValueError):
        noise_post.decision_power(frequency, -np.ones(10), 5e-6)
    with pytest.raises(ValueError):
        noise_post.decision_power(frequency[::-1], np.ones(10), 5e-6)


def test_autozero_ktc():
    assert noise_post.autozero_power(300, 100e-15, 100e-15) == pytest.approx(1.380649e-23 * 300 / 100e-15)
    assert noise_post.autozero_power(300, 200e-15, 100e-15) == pytest.approx(4 * 1.380649e-23 * 300 / 200e-15)


def test_report_adds_quantization(capsys):
    total = noise_post.report({"amplifier": (30e-6) ** 2})
    assert total == pytest.approx(math.hypot(30e-6, 62.5e-6 / math.sqrt(12)))
    assert "input_uv = 35" in capsys.readouterr().out


RAW = """Title: t
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+00
\t2.0e-06
 1\t1.0e+01
\t1.0e-06
"""


def test_raw_file_read(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(RAW)
    found = rawfile.read(path)
    assert list(found["frequency"]) == [1.0, 10.0]
    assert list(found["onoise_spectrum"]) == [2e-6, 1e-6]


@pytest.mark.parametrize("text", [RAW.replace("No. Points: 2", "No. Points: 3"), RAW.replace("1.0e-06", "garbage"), "nothing\n"])
def test_garbled_raw_file_fails(tmp_path, text):
    path = tmp_path / "a.raw"
    path.write_text(text)
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_comparator_flicker_is_cut_by_the_auto_zero():
    frequency = np.logspace(0, 9, 361)
    flicker = 1e-6 / np.sqrt(frequency)
    found = {"frequency": frequency, "onoise_x": flicker, "onoise_spectrum": flicker}
    short = noise_post.comparator_parts(found, 1.0, 5e-6)["comparator"]
    long = noise_post.comparator_parts(found, 1.0, 50e-6)["comparator"]
    assert short < long
    slow = {"frequency": frequency, "onoise_x": one_pole(frequency, 1e-5, 100.0), "onoise_spectrum": one_pole(frequency, 1e-5, 100.0)}
    assert noise_post.comparator_parts(slow, 1.0, 5e-6)["comparator"] < 1e-2 * noise_post.once_power(frequency, slow["onoise_x"])


def sink_vectors(density):
    frequency = np.logspace(0, 10, 401)
    parts = {
        "onoise_n.xsink.xs1.nsg13_hv_nmos": one_pole(frequency, density, 1e6),
        "onoise_n.xbias.xps.nsg13_lv_pmos": one_pole(frequency, density, 1e6),
        "onoise_n.xbias.xrscf.nr1": one_pole(frequency, density, 1e6),
        "onoise_n.xbias.xpbias.nsg13_lv_pmos": one_pole(frequency, density, 1e6),
        "onoise_n.xpixel.xfollow.nsg13_hv_nmos": one_pole(frequency, density, 1e6),
    }
    total = np.sqrt(sum(value**2 for value in parts.values()))
    return {"frequency": frequency, **parts, "onoise_spectrum": total}


def test_sink_takes_its_own_gate_bias_from_the_bias_block():
    floor, corner, delta_t = 1e-7, 1e6, 4.4e-6
    parts = noise_post.chain_parts(sink_vectors(floor), 8.0, delta_t, noise_post.GROUPS)
    one = 2 * floor**2 * (math.pi * corner / 2) * (1 - math.exp(-2 * math.pi * corner * delta_t)) / 64
    assert set(parts) == {"sink", "bias", "pixel"}
    assert parts["sink"] == pytest.approx(3 * one, rel=0.02)
    assert parts["sink"] == pytest.approx(3 * parts["bias"], rel=1e-6)
    assert parts["pixel"] == pytest.approx(parts["bias"], rel=1e-6)


@pytest.mark.parametrize("name, group", [
    ("onoise_n.xbias.xsbias.nsg13_hv_nmos", "sink"),
    ("onoise_r.xbias.xcscf.r1", "sink"),
    ("onoise_n.xbias.xnbias.nsg13_lv_nmos", "bias"),
    ("onoise_n.xsink.xcasc.nsg13_hv_nmos", "sink"),
    ("onoise_n.xamp.x7.nsg13_hv_nmos", "amplifier"),
    ("onoise_n.xbiasx.xps.nsg13_lv_pmos", "other"),
    ("onoise_rramp", "other"),
])
def test_group_of_takes_the_longest_listed_path(name, group):
    assert noise_post.group_of(name, noise_post.GROUPS) == group


def test_autozero_ktc_joins_rc1_and_rc2():
    joined = noise_post.joined_uv({"rc1_ktc": 12.0, "rc2_ktc": 5.0, "amplifier": 40.0})
    assert joined == {"autozero_ktc": pytest.approx(13.0)}


@pytest.mark.parametrize("rms", [{"rc1_ktc": 12.0}, {"rc1_ktc": 12.0, "rc2_ktc": float("nan")}, {"rc1_ktc": -1.0, "rc2_ktc": 5.0}])
def test_autozero_ktc_with_a_missing_or_garbled_part_fails(rms):
    with pytest.raises(ValueError):
        noise_post.joined_uv(rms)


# ----------------------------------------------------------------------------
# Code size at each gain
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("gain, lsb_uv", [(8, 62.5), (4, 125.0), (2, 250.0), (1, 500.0)])
def test_one_code_at_the_column_follows_the_gain(gain, lsb_uv):
    assert noise_post.lsb_v(gain) * 1e6 == pytest.approx(lsb_uv)


@pytest.mark.parametrize("gain", [0, 3, 16])
def test_a_gain_the_amplifier_lacks_fails(gain):
    with pytest.raises(ValueError):
        noise_post.lsb_v(gain)


def test_quantization_grows_as_the_code():
    rms_8, _ = noise_post.input_uv({}, 8)
    rms_1, _ = noise_post.input_uv({}, 1)
    assert rms_1["quantization"] == pytest.approx(8 * rms_8["quantization"])
    assert rms_8["quantization"] == pytest.approx(62.5 / math.sqrt(12))
