# ============================================================================
# test_noise.py  Noise budget and the storage-first column
# ============================================================================

import math

import pytest

from model import noise

PARTS = {"pixel": 63.2, "sink": 13.8, "bias": 14.1, "amplifier": 45.1, "sample_hold": 9.0, "comparator": 24.8,
         "autozero_ktc": 12.0, "other": 16.7, "quantization": 18.0}


def test_total_is_the_root_sum_of_squares():
    assert noise.total({"a": 3.0, "b": 4.0}) == pytest.approx(5.0)
    budget = noise.channel_budget(PARTS, noise.total(PARTS))
    assert budget == PARTS


def test_total_that_does_not_add_up_fails():
    with pytest.raises(noise.NoiseError):
        noise.channel_budget(PARTS, 2 * noise.total(PARTS))


def test_storage_first_column():
    budget = noise.storage_first_budget(PARTS, chain_gain=7.84, kelvin=300.0, storage_f=1e-12)
    assert budget["amplifier"] == 0
    assert budget["sample_hold"] == pytest.approx(91.0, abs=0.1)
    assert budget["comparator"] == pytest.approx(24.8 * 7.84)
    assert budget["autozero_ktc"] == pytest.approx(12.0 * 7.84)
    assert budget["pixel"] == PARTS["pixel"] and budget["quantization"] == PARTS["quantization"]
    assert budget["sink"] == PARTS["sink"]
    assert noise.total(budget) > noise.total(PARTS)


def test_storage_kt_over_c_follows_temperature_and_capacitance():
    cold = noise.storage_first_budget(PARTS, 7.84, 300.0, 1e-12)["sample_hold"]
    hot = noise.storage_first_budget(PARTS, 7.84, 600.0, 1e-12)["sample_hold"]
    large = noise.storage_first_budget(PARTS, 7.84, 300.0, 4e-12)["sample_hold"]
    assert hot == pytest.approx(cold * math.sqrt(2))
    assert large == pytest.approx(cold / 2)


@pytest.mark.parametrize("change", [{"pixel": None}, {"sink": None}, {"autozero_ktc": None}, {"comparator": float("nan")}, {"bias": -1.0}])
def test_missing_or_garbled_part_fails(change):
    parts = dict(PARTS)
    for name, value in change.items():
        if value is None:
            del parts[name]
        else:
            parts[name] = value
    with pytest.raises(noise.NoiseError):
        noise.storage_first_budget(parts, 7.84, 300.0, 1e-12)
    with pytest.raises(noise.NoiseError):
        noise.channel_budget(parts, 100.0)


@pytest.mark.parametrize("gain, kelvin, farad", [(0, 300, 1e-12), (7.8, -1, 1e-12), (7.8, 300, 0)])
def test_bad_constants_fail(gain, kelvin, farad):
    with pytest.raises(noise.NoiseError):
        noise.storage_first_budget(PARTS, gain, kelvin, farad)


def test_sink_apart_from_the_pixel_keeps_the_total():
    joined = dict(PARTS)
    joined["pixel"] = math.hypot(PARTS["pixel"], PARTS["sink"])
    joined["sink"] = 0.0
    assert noise.total(joined) == pytest.approx(noise.total(PARTS))
    assert noise.channel_budget(PARTS, noise.total(PARTS))["sink"] == 13.8


def test_rc1_and_rc2_alone_do_not_stand_for_the_joined_kt_over_c():
    parts = {name: value for name, value in PARTS.items() if name != "autozero_ktc"}
    parts |= {"rc1_ktc": 11.7, "rc2_ktc": 2.5}
    with pytest.raises(noise.NoiseError):
        noise.channel_budget(parts, 100.0)


def test_gain_8_keeps_the_budget():
    assert noise.gain_budget(PARTS, 8) == PARTS


def test_parts_from_the_amplifier_on_grow_at_gain_1():
    budget = noise.gain_budget(PARTS, 1)
    for name in noise.FROM_AMPLIFIER:
        assert budget[name] == pytest.approx(8 * PARTS[name])
    for name in ("pixel", "sink"):
        assert budget[name] == PARTS[name]
    assert noise.total(noise.gain_budget(PARTS, 2)) < noise.total(budget)


@pytest.mark.parametrize("gain", [0, 3, 16])
def test_gain_the_amplifier_lacks_fails(gain):
    with pytest.raises(noise.NoiseError):
        noise.gain_budget(PARTS, gain)
