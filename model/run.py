# ============================================================================
# run.py  Model of the channel at one corner against its conversions
# ============================================================================

import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bench import convert_post, noise_post, rawfile, spice_log
from model import decks, linearity, noise, transfer

ROOT         = Path(__file__).resolve().parent.parent
CELLS        = ("column_bias", "column_sink", "column_amp", "sample_hold", "comparator", "gain_lines", "sg13g2_inv_1", "sg13g2_levelup")
FRONT_COPIES = 9
GAIN_COPIES  = 3
RAMP_LINES   = ("dark", "middle", "railed")
STORAGE_F    = 1e-12
STEP_MV      = 40.0
TYPICAL      = "typical"

# Longest first, so that the conversions run beside all the others
DECKS = {
    "convert":       ROOT / "bench" / "convert.sp",
    "convert_gain1": ROOT / "bench" / "convert_gain1.sp",
    "front":         ROOT / "bench" / "model_front.sp",
    "front_gains":   ROOT / "bench" / "model_front_gains.sp",
    "ramp":          ROOT / "bench" / "model_ramp.sp",
    "ramp_gain":     ROOT / "bench" / "ramp_gain.sp",
    "noise":         ROOT / "bench" / "noise.sp",
}

# The gain-1 conversion is run at typical only, because its row
# (model_agreement_gain1) is held there alone and a conversion takes about
# 9 minutes. Typical runs one deck more at a time, so that its wall time stays
# that of one conversion.
TYPICAL_ONLY     = ("convert_gain1",)
PARALLEL         = 2
PARALLEL_TYPICAL = 3


class InputMissing(Exception):
    pass


def corner_files():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise InputMissing("not set: " + ", ".join(missing))
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise InputMissing(f"{path} is missing")
    return header, netlist, folder


def corner_decks():
    """Decks of this corner and how many of them run at a time."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise InputMissing("not set: SIGNOFF_CORNER")
    if corner == TYPICAL:
        return tuple(DECKS), PARALLEL_TYPICAL
    return tuple(name for name in DECKS if name not in TYPICAL_ONLY), PARALLEL


def run_decks(header, netlist, folder, names, parallel):
    def one(name):
        text = decks.assemble(DECKS[name], header, netlist, ROOT, CELLS)
        decks.simulate(text, folder / name)
        return name

    with ThreadPoolExecutor(max_workers=parallel) as pool:
        jobs = [pool.submit(one, name) for name in names]
        failures = []
        for job in jobs:
            try:
                job.result()
            except (decks.DeckError, OSError) as error:
                failures.append(str(error))
    if failures:
        raise decks.DeckError("; ".join(failures))


# ----------------------------------------------------------------------------
# Figures of the block benches
# ----------------------------------------------------------------------------
def front_rows(folder, gain=transfer.FULL_GAIN):
    """Rows of the front bench at gain 8, or of one group of the gains bench."""
    rows = ("column_step_mv", "out_step_mv", "settle_error_mv", "inject_mv")
    if gain == transfer.FULL_GAIN:
        log = folder / "front" / "run.log"
        copies = [str(copy) for copy in range(FRONT_COPIES)]
    else:
        log = folder / "front_gains" / "run.log"
        copies = [f"gain{gain}_{copy}" for copy in range(GAIN_COPIES)]
    names = [f"{row}_{copy}" for row in rows for copy in copies]
    values = spice_log.read(log, names)
    count = len(copies)
    return {row: tuple(values[index * count:(index + 1) * count]) for index, row in enumerate(rows)}


def ramp_rows(folder):
    rows = ("hold_signal_mv", "pedestal_mv", "delay_codes", "trip_us")
    single = ["division", "delay_codes_late", "trip_us_late"]
    names = [f"{row}_{line}" for row in rows for line in RAMP_LINES] + single
    values = spice_log.read(folder / "ramp" / "run.log", names)
    count = len(RAMP_LINES)
    found = {row: tuple(values[index * count:(index + 1) * count]) for index, row in enumerate(rows)}
    found.update(zip(single, values[len(rows) * count:]))
    return found


def channel_inputs(folder, gain=transfer.FULL_GAIN):
    """The model's inputs at one gain. The division comes from the ramp bench, which
    carries the channel's wiring on hold, and the droop from ramp_gain."""
    front = front_rows(folder, gain)
    ramp = ramp_rows(folder)
    (droop,) = spice_log.read(folder / "ramp_gain" / "run.log", ["droop_mv_per_us"])
    return transfer.Channel(
        column_mv=front["column_step_mv"],
        out_step_mv=front["out_step_mv"],
        settle_error_mv=front["settle_error_mv"],
        inject_mv=front["inject_mv"],
        division=ramp["division"],
        droop_mv_per_us=droop,
        line_signal_mv=ramp["hold_signal_mv"],
        pedestal_mv=ramp["pedestal_mv"],
        delay_codes=ramp["delay_codes"],
        line_trip_us=ramp["trip_us"],
        late_delay_codes=ramp["delay_codes_late"],
        late_trip_us=ramp["trip_us_late"],
        gain=gain,
    )


def step_window():
    """First code of the convert bench's step window, as its deck sets it."""
    text = (ROOT / "bench" / "convert_channel.sp").read_text()
    found = re.findall(r"(?im)^\s*\.param\s+step_window\s*=\s*(\d+)\s*$", text)
    if len(found) != 1:
        raise InputMissing("the convert bench sets no single step_window")
    return int(found[0])


def noise_inputs(folder):
    """Parts of the noise bench through its own estimate."""
    bench = folder / "noise"
    powers, _ = noise_post.estimate(bench)
    parts, input_uv = noise_post.input_uv(powers)
    parts |= noise_post.joined_uv(parts)
    chain_gain, kelvin = spice_log.read(bench / "run.log", ["chain_gain", "temp_k"])
    return parts, input_uv, chain_gain, kelvin


def transistor_codes(folder, deck="convert"):
    codes = convert_post.read(folder / deck / "run.log")
    if codes["dark_flag"] != 1 or codes["step_flag"] != 1:
        raise InputMissing("a transistor line never tripped its comparator")
    return codes


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
def span_linearity(channel):
    """DNL and INL over the codes whose edges lie in the column span, INL from the end-point line."""
    codes, edges = transfer.code_edges(channel)
    low, high = transfer.span_mv(channel)
    inside = (edges >= low) & (edges <= high)
    codes, edges = codes[inside], edges[inside]
    return codes, edges, linearity.dnl(edges), linearity.inl(edges)


def write_transfer(path, codes, edges, dnl, inl):
    lines = ["code,edge_mv,dnl_lsb,inl_lsb"]
    for code, edge, width, distance in zip(codes[:-1], edges[:-1], dnl, inl[:-1]):
        lines.append(f"{code},{edge:.6f},{width:.5f},{distance:.5f}")
    path.write_text("\n".join(lines) + "\n")


def write_noise(path, channel_parts, storage_parts):
    lines = ["part,channel_uv,storage_first_uv"]
    for part in noise.PARTS:
        lines.append(f"{part},{channel_parts[part]:.3f},{storage_parts[part]:.3f}")
    lines.append(f"total,{noise.total(channel_parts):.3f},{noise.total(storage_parts):.3f}")
    path.write_text("\n".join(lines) + "\n")


def figures(channel, codes, dnl, inl, transistor, channel_parts, storage_parts, window):
    model_dark = int(transfer.code(channel, 0.0))
    model_step = transfer.step_codes(channel, STEP_MV, window)
    level = [float(transfer.continuous_code(channel, 0.0)), float(transfer.continuous_code(channel, STEP_MV, window))]
    size = transfer.code_size_mv(channel)
    gain = {column: float(transfer.amplified_mv(channel, column)) / column for column in (8.0, 40.0, 64.0)}
    return {
        "code_error_lsb":               model_step - transistor["step_codes"],
        "inl_lsb":                      abs(linearity.worst(inl)),
        "dnl_lsb":                      abs(linearity.worst(dnl)),
        "model_step_codes":             model_step,
        "transistor_step_codes":        transistor["step_codes"],
        "model_dark_code":              model_dark,
        "transistor_dark_code":         transistor["dark_code"],
        "model_full_line_step_codes":   transfer.step_codes(channel, STEP_MV),
        "model_step_level_codes":       float(level[1] - level[0]),
        "model_dark_level_codes":       float(level[0]),
        "span_first_code":              int(codes[0]),
        "span_last_code":               int(codes[-1]),
        "gain_8mv_column":              gain[8.0],
        "gain_40mv_column":             gain[40.0],
        "gain_64mv_column":             gain[64.0],
        "offset_uv":                    1e3 * transfer.offset_mv(channel),
        "settle_error_40mv_uv":         1e3 * float(transfer.settling_mv(channel, 40.0)),
        "inject_dark_uv":               1e3 * float(transfer.injection_mv(channel, 0.0)),
        "inject_40mv_uv":               1e3 * float(transfer.injection_mv(channel, 40.0)),
        "inject_64mv_uv":               1e3 * float(transfer.injection_mv(channel, 64.0)),
        "division":                     channel.division,
        "pedestal_dark_mv":             channel.pedestal_mv[0],
        "pedestal_railed_mv":           channel.pedestal_mv[-1],
        "code_size_uv":                 1e3 * size,
        "droop_uv_per_us":              1e3 * channel.droop_mv_per_us,
        "reference_drift_codes_per_us": transfer.reference_drift_codes_per_us(channel),
        "delay_dark_codes":             channel.delay_codes[0],
        "delay_middle_codes":           channel.delay_codes[1],
        "delay_railed_codes":           channel.delay_codes[2],
        "noise_total_uv":               noise.total(channel_parts),
        "storage_first_ktc_uv":         storage_parts["sample_hold"],
        "storage_first_total_uv":       noise.total(storage_parts),
    }


def gain_figures(channels, channel_parts, window):
    """Step codes, dark code and noise at every gain, the step 40 mV at gain 8."""
    found = {}
    for gain, channel in channels.items():
        found[f"model_step_codes_gain{gain}"] = transfer.step_codes(channel, transfer.at_gain(channel, STEP_MV), window)
        found[f"model_dark_code_gain{gain}"] = int(transfer.code(channel, 0.0))
        found[f"noise_total_gain{gain}_uv"] = noise.total(noise.gain_budget(channel_parts, gain))
    return found


def gain1_figures(channel, transistor, window):
    """The gain-1 step of the model against the gain-1 conversion."""
    model_step = transfer.step_codes(channel, transfer.at_gain(channel, STEP_MV), window)
    return {
        "code_error_gain1_lsb":        model_step - transistor["step_codes"],
        "transistor_step_codes_gain1": transistor["step_codes"],
        "transistor_dark_code_gain1":  transistor["dark_code"],
    }


def main():
    start = time.monotonic()
    header, netlist, folder = corner_files()
    names, parallel = corner_decks()
    run_decks(header, netlist, folder, names, parallel)

    channels = {gain: channel_inputs(folder, gain) for gain in transfer.GAINS}
    channel = channels[transfer.FULL_GAIN]
    parts, input_uv, chain_gain, kelvin = noise_inputs(folder)
    channel_parts = noise.channel_budget(parts, input_uv)
    storage_parts = noise.storage_first_budget(parts, chain_gain, kelvin, STORAGE_F)
    transistor = transistor_codes(folder)
    transistor_gain1 = transistor_codes(folder, "convert_gain1") if "convert_gain1" in names else None

    codes, edges, dnl, inl = span_linearity(channel)
    write_transfer(folder / "transfer.csv", codes, edges, dnl, inl)
    write_noise(folder / "noise_budget.csv", channel_parts, storage_parts)

    window = step_window()
    found = figures(channel, codes, dnl, inl, transistor, channel_parts, storage_parts, window)
    found |= gain_figures(channels, channel_parts, window)
    if transistor_gain1:
        found |= gain1_figures(channels[1], transistor_gain1, window)
    for name, value in found.items():
        if not math.isfinite(value):
            raise InputMissing(f"{name} is not a finite number")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"INL is taken from the end-point line through the code edges at {edges[0]:.3f} mV and {edges[-1]:.3f} mV.")
    print(f"model run took {(time.monotonic() - start) / 60:.1f} minutes", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (InputMissing, decks.DeckError, spice_log.LogError, rawfile.RawError, ValueError, OSError) as error:
        print(f"Error: model run failed: {error}")
        sys.exit(1)
