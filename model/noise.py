# ============================================================================
# noise.py  Noise budget against a storage-first column
# ============================================================================

import math

BOLTZMANN = 1.380649e-23

# Parts of the noise bench, input-referred in uV rms
PARTS          = ("pixel", "sink", "bias", "amplifier", "sample_hold", "comparator", "autozero_ktc", "other", "quantization")
AFTER_GAIN     = ("comparator", "autozero_ktc")
# The bias masters and the bench references reach the column through the
# amplifier's load, cascodes and reference, so they scale with it.
FROM_AMPLIFIER = ("bias", "amplifier", "sample_hold", "comparator", "autozero_ktc", "other", "quantization")
GAINS          = (1, 2, 4, 8)
FULL_GAIN      = 8


class NoiseError(ValueError):
    pass


def total(parts):
    return math.sqrt(sum(value**2 for value in parts.values()))


def check_parts(parts):
    missing = [name for name in PARTS if name not in parts]
    if missing:
        raise NoiseError("noise parts missing: " + ", ".join(missing))
    bad = [name for name in PARTS if not (math.isfinite(parts[name]) and parts[name] >= 0)]
    if bad:
        raise NoiseError("noise parts not a finite, non-negative number: " + ", ".join(bad))


def channel_budget(parts, input_uv):
    """The channel's parts as the noise bench gives them, checked against its total."""
    check_parts(parts)
    budget = {name: parts[name] for name in PARTS}
    if abs(total(budget) - input_uv) > 0.01 * input_uv:
        raise NoiseError(f"the parts add up to {total(budget):.2f} uV, not the bench's {input_uv:.2f} uV")
    return budget


def storage_first_budget(parts, chain_gain, kelvin, storage_f):
    """The same pixel and comparator with the pixel sampled straight onto storage.

    The reset and signal levels each leave kT/C of the storage capacitor at
    the column. With no gain before it, the comparator and its auto-zero
    terms are referred to the column at unit gain instead of through the
    chain's gain. Pixel, sink, bias, references and quantization stay as
    they are.
    """
    check_parts(parts)
    if not (chain_gain > 0 and kelvin > 0 and storage_f > 0):
        raise NoiseError("chain gain, temperature and storage capacitance must be positive")
    budget = {name: parts[name] for name in PARTS}
    budget["amplifier"] = 0.0
    budget["sample_hold"] = math.sqrt(2 * BOLTZMANN * kelvin / storage_f) * 1e6
    for name in AFTER_GAIN:
        budget[name] = parts[name] * chain_gain
    return budget


def gain_budget(parts, gain):
    """The channel's parts at a lower gain of the amplifier.

    The noise bench runs at gain 8. The amplifier keeps its feedback factor
    at every gain, so its own noise at the output stays, and it, the bias
    and references that reach it, and every part behind it are referred to
    the column 8 / gain larger. Pixel and sink come before the gain and are
    kept as at gain 8.
    """
    check_parts(parts)
    if gain not in GAINS:
        raise NoiseError(f"the amplifier has no gain {gain}")
    budget = {name: parts[name] for name in PARTS}
    for name in FROM_AMPLIFIER:
        budget[name] = parts[name] * FULL_GAIN / gain
    return budget
