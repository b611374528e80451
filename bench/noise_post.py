# ============================================================================
# noise_post.py  Input-referred noise of the column channel
# ============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

from bench import rawfile, spice_log

LSB_V = 62.5e-6
BOLTZMANN = 1.380649e-23


def device_totals(vectors):
    """Each device's own output noise density. Its named parts (_thermal, _flicker ...) are dropped."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    return {name: vectors[name] for name in names if not any(name.startswith(other + "_") for other in names if other != name)}


def group_of(name, groups):
    """Group of the longest instance path that groups lists."""
    path = name.removeprefix("onoise_").split(".")
    instances = [part.lower() for part in path if part[:1].lower() == "x"] or [path[0].lower()]
    for depth in range(len(instances), 0, -1):
        group = groups.get(".".join(instances[:depth]))
        if group:
            return group
    return "other"


def check_spectrum(frequency, density):
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("the frequency grid must rise from above 0 Hz")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("the noise density has negative or missing values")


def sampled_power(frequency, density, delta_t, top, points):
    """Integral of 4 sin^2(pi f delta_t) times the power density, up to top."""
    check_spectrum(frequency, density)
    fine = np.linspace(frequency[0], top, points)
    power = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(np.maximum(density, 1e-30) ** 2)))
    return np.trapezoid(4 * np.sin(np.pi * fine * delta_t) ** 2 * power, fine)


def cds_power(frequency, density, delta_t):
    """Power of v(t) - v(t - delta_t) for a density in V/sqrt(Hz) on a rising grid."""
    corner = min(frequency[-1], 40 / delta_t)
    low = sampled_power(frequency, density, delta_t, corner, 400001)
    high_part = frequency >= corner
    high = 2 * np.trapezoid(density[high_part] ** 2, frequency[high_part]) if high_part.sum() > 1 else 0.0
    return low + high


def once_power(frequency, density):
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequency grid must rise")
    return float(np.trapezoid(density**2, frequency))


def check_sum(vectors, totals):
    whole = vectors["onoise_spectrum"] ** 2
    parts = sum(value**2 for value in totals.values())
    if not np.allclose(parts, whole, rtol=0.02, atol=1e-40):
        raise ValueError("the device spectra do not add up to the total output noise")


def chain_parts(vectors, gain, delta_t, groups):
    totals = device_totals(vectors)
    check_sum(vectors, totals)
    frequency = vectors["frequency"]
    parts = {}
    for name, density in totals.items():
        group = group_of(name, groups)
        parts[group] = parts.get(group, 0.0) + cds_power(frequency, density, delta_t) / gain**2
    return parts


def decision_power(frequency, density, delta_t):
    """Noise at a decision delta_t after an auto-zero, in V^2.

    Below 1/(6 delta_t) the stored sample tracks the noise, which leaves the
    double-sampling weight 4 sin^2(pi f delta_t). Above it the weight is 1,
    because the sample's own share is the kT/C term counted apart. The two
    weights meet at 1/(6 delta_t).
    """
    check_spectrum(frequency, density)
    edge = np.searchsorted(frequency, 1 / (6 * delta_t)) - 1
    if edge < 1:
        return once_power(frequency, density)
    low = sampled_power(frequency, density, delta_t, frequency[edge], 100001)
    return low + once_power(frequency[edge:], density[edge:])


def comparator_parts(vectors, gain, delta_t):
    """Comparator noise at the decision, referred through gain."""
    totals = device_totals(vectors)
    check_sum(vectors, totals)
    return {"comparator": sum(decision_power(vectors["frequency"], density, delta_t) for density in totals.values()) / gain**2}


def autozero_power(kelvin, node, coupling):
    """kT/C frozen on an auto-zeroed node, seen across the coupling divider in front of it."""
    return BOLTZMANN * kelvin / node * (node / coupling) ** 2


def lsb_v(gain):
    """One code at the column, at amplifier gain 1, 2, 4 or 8."""
    if gain not in (1, 2, 4, 8):
        raise ValueError(f"the bench ran at gain {gain}, which is no gain setting")
    return LSB_V * 8 / gain


def input_uv(parts, gain=8):
    """Each part and the total in uV rms, quantization included."""
    parts = dict(parts) | {"quantization": lsb_v(gain) ** 2 / 12}
    rms = {name: math.sqrt(power) * 1e6 for name, power in parts.items()}
    return rms, math.sqrt(sum(parts.values())) * 1e6


def report(parts, gain=8):
    rms, total = input_uv(parts, gain)
    codes = 1e6 * lsb_v(gain)
    for name in sorted(rms):
        print(f"{name}_uv = {rms[name]:.4g}")
        print(f"{name}_codes = {rms[name] / codes:.4g}")
    print(f"input_uv = {total:.4g}")
    print(f"input_codes = {total / codes:.4g}")
    return total * 1e-6


JOINED = {"autozero_ktc": ("rc1_ktc", "rc2_ktc")}


def joined_uv(rms):
    """Figures that join parts by root sum of squares."""
    joined = {}
    for name, members in JOINED.items():
        values = [rms.get(member) for member in members]
        if any(value is None or not math.isfinite(value) or value < 0 for value in values):
            raise ValueError(f"{name} needs the parts {', '.join(members)} as finite, non-negative figures")
        joined[name] = math.sqrt(sum(value**2 for value in values))
    return joined


# The sink takes the bias devices that serve only its gates, because their
# filters go with the sink when the bias is shared by an array.
SINK_BIAS = ("xps", "xsbias", "xsbiasc", "xrsf", "xcsf", "xpsc", "xscasc", "xrsc", "xrscf", "xcscf")
GROUPS = {"xpixel": "pixel", "xsink": "sink", "xbias": "bias", "xamp": "amplifier", "xsh": "sample_hold", "xcmp": "comparator"}
GROUPS |= {f"xbias.{device}": "sink" for device in SINK_BIAS}


def estimate(folder):
    """Noise powers at the column of each part for a dark decision, and the
    total power at full scale, from a noise bench's folder."""
    folder = Path(folder)
    names = ["chain_gain", "compare_gain", "stage1_gain", "cds_delta_t", "dark_delta_t", "full_scale_delta_t",
             "temp_k", "node_b_ff", "node_c_ff", "cc_ff", "gain_setting"]
    found = spice_log.read(folder / "run.log", names)
    chain_gain, compare_gain, stage1_gain, delta_t, dark_delta_t, full_delta_t, kelvin, node_b, node_c, coupling, gain = found
    gain = round(gain)
    if min(chain_gain, compare_gain, stage1_gain) <= 0:
        raise ValueError("a gain of the noise bench is not positive")
    parts = chain_parts(rawfile.read(folder / "chain.raw"), chain_gain, delta_t, GROUPS)

    # rc1 leaves kT/C on B and rc2 on C, which stage 1 divides by its gain
    parts["rc1_ktc"] = autozero_power(kelvin, node_b * 1e-15, coupling * 1e-15) / chain_gain**2
    parts["rc2_ktc"] = BOLTZMANN * kelvin / (node_c * 1e-15) / stage1_gain**2 * (node_b / coupling) ** 2 / chain_gain**2

    compare = rawfile.read(folder / "compare.raw")
    full = comparator_parts(compare, compare_gain * chain_gain, full_delta_t)["comparator"]
    full_scale = sum(parts.values()) + full + lsb_v(gain) ** 2 / 12
    parts["comparator"] = parts.get("comparator", 0.0) + comparator_parts(compare, compare_gain * chain_gain, dark_delta_t)["comparator"]
    return parts, full_scale


def gain_setting(folder):
    """Amplifier gain that a noise bench ran at."""
    return round(spice_log.read(Path(folder) / "run.log", ["gain_setting"])[0])


def main(folder):
    parts, full_scale = estimate(folder)
    gain = gain_setting(folder)
    print(f"input_full_scale_uv = {math.sqrt(full_scale) * 1e6:.4g}")
    rms, _ = input_uv(parts, gain)
    report(parts, gain)
    for name, value in joined_uv(rms).items():
        print(f"{name}_uv = {value:.4g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[-1]))
    except (spice_log.LogError, rawfile.RawError, ValueError, OSError) as error:
        print(f"Error: noise estimate failed: {error}")
        sys.exit(1)
