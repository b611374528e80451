# ============================================================================
# test_run.py  Inputs and outputs of the model command
# ============================================================================

import re

import numpy as np
import pytest

from bench import gray, spice_log
from model import run, transfer

STEPS = [8.0 * copy for copy in range(run.FRONT_COPIES)]


def write_front(folder, gain=7.9, inject=-0.1, skip=None):
    lines = []
    for copy, step in enumerate(STEPS):
        rows = {"column_step_mv": step, "out_step_mv": 2.0 + gain * step, "settle_error_mv": -0.001,
                "inject_mv": inject}
        lines += [f"{name}_{copy} = {value}" for name, value in rows.items() if f"{name}_{copy}" != skip]
    (folder / "front").mkdir(parents=True, exist_ok=True)
    (folder / "front" / "run.log").write_text("\n".join(lines) + "\n")


def write_front_gains(folder, skip=None):
    lines = []
    for gain in (1, 2, 4):
        for copy, step in enumerate((0.0, 40.0, 64.0)):
            column = step * 8 / gain
            rows = {"column_step_mv": column, "out_step_mv": 2.0 + 7.9 * gain / 8 * column, "settle_error_mv": -0.001,
                    "inject_mv": -0.1}
            lines += [f"{name}_gain{gain}_{copy} = {value}" for name, value in rows.items()
                      if f"{name}_gain{gain}_{copy}" != skip]
    (folder / "front_gains").mkdir(parents=True, exist_ok=True)
    (folder / "front_gains" / "run.log").write_text("\n".join(lines) + "\n")


def write_ramp(folder, division="0.95429", skip=None):
    rows = {"hold_signal_mv_dark": -0.2, "pedestal_mv_dark": 3.98, "delay_codes_dark": 1.1,
            "hold_signal_mv_middle": 11.8, "pedestal_mv_middle": 3.99, "delay_codes_middle": 1.3,
            "hold_signal_mv_railed": 99.8, "pedestal_mv_railed": 3.995, "delay_codes_railed": 1.4,
            "trip_us_dark": 4.1, "trip_us_middle": 5.0, "trip_us_railed": 12.1,
            "delay_codes_late": 1.2, "trip_us_late": 32.1, "division": division}
    (folder / "ramp").mkdir(parents=True, exist_ok=True)
    (folder / "ramp" / "run.log").write_text("".join(f"{k} = {v}\n" for k, v in rows.items() if k != skip))
    (folder / "ramp_gain").mkdir(parents=True, exist_ok=True)
    (folder / "ramp_gain" / "run.log").write_text("division = 0.96422\ndroop_mv_per_us = -0.00063\n")


def write_convert(folder, dark=8, step=639, step_valid=1, deck="convert"):
    (folder / deck).mkdir(parents=True, exist_ok=True)
    (folder / deck / "run.log").write_text(
        f"dark_gray = {gray.to_gray(dark)}\ndark_valid = 1\nstep_gray = {gray.to_gray(step)}\nstep_valid = {step_valid}\n")


def test_inputs_are_read_in_order(tmp_path):
    write_front(tmp_path)
    write_ramp(tmp_path)
    channel = run.channel_inputs(tmp_path)
    assert channel.column_mv == tuple(STEPS)
    assert channel.out_step_mv[5] == pytest.approx(2.0 + 7.9 * 40)
    assert channel.line_signal_mv == (-0.2, 11.8, 99.8)
    assert channel.pedestal_mv == (3.98, 3.99, 3.995)
    assert channel.delay_codes == (1.1, 1.3, 1.4)
    assert channel.division == pytest.approx(0.95429)
    assert channel.droop_mv_per_us == pytest.approx(-0.00063)
    assert channel.line_trip_us == (4.1, 5.0, 12.1)
    assert transfer.drift_codes_per_us(channel) == pytest.approx(-0.01)
    assert float(transfer.amplified_mv(channel, 40.0)) == pytest.approx(7.9 * 40)


@pytest.mark.parametrize("skip", ["inject_mv_8", "column_step_mv_0"])
def test_missing_front_figure_fails(tmp_path, skip):
    write_front(tmp_path, skip=skip)
    write_ramp(tmp_path)
    with pytest.raises(spice_log.LogError):
        run.channel_inputs(tmp_path)


@pytest.mark.parametrize("skip", ["delay_codes_railed", "pedestal_mv_dark", "division", "trip_us_middle",
                                  "delay_codes_late", "trip_us_late"])
def test_missing_ramp_figure_fails(tmp_path, skip):
    write_front(tmp_path)
    write_ramp(tmp_path, skip=skip)
    with pytest.raises(spice_log.LogError):
        run.channel_inputs(tmp_path)


def test_garbled_division_fails(tmp_path):
    write_front(tmp_path)
    write_ramp(tmp_path, division="nan")
    with pytest.raises(spice_log.LogError):
        run.channel_inputs(tmp_path)


def test_missing_log_fails(tmp_path):
    write_front(tmp_path)
    with pytest.raises(OSError):
        run.channel_inputs(tmp_path)


def test_transistor_codes_and_a_line_that_never_tripped(tmp_path):
    write_convert(tmp_path)
    assert run.transistor_codes(tmp_path)["step_codes"] == 631
    write_convert(tmp_path, step=1023, step_valid=0)
    with pytest.raises(run.InputMissing):
        run.transistor_codes(tmp_path)


def test_error_is_model_minus_transistor_in_both_orders(tmp_path):
    write_front(tmp_path)
    write_ramp(tmp_path)
    channel = run.channel_inputs(tmp_path)
    model_step = transfer.step_codes(channel)
    codes, edges, dnl, inl = run.span_linearity(channel)
    parts = dict.fromkeys(run.noise.PARTS, 1.0)
    above = run.figures(channel, codes, dnl, inl, {"step_codes": model_step - 3, "dark_code": 8}, parts, parts, 0)
    below = run.figures(channel, codes, dnl, inl, {"step_codes": model_step + 3, "dark_code": 8}, parts, parts, 0)
    assert above["code_error_lsb"] == 3
    assert below["code_error_lsb"] == -3
    assert above["inl_lsb"] >= 0 and above["dnl_lsb"] >= 0


# ----------------------------------------------------------------------------
# Lower gains
# ----------------------------------------------------------------------------
def test_front_benches_share_one_copy():
    copies = [re.search(r"(?ms)^\.subckt front_copy.*?^\.ends front_copy", path.read_text())[0]
              for path in (run.DECKS["front"], run.DECKS["front_gains"])]
    assert copies[0] == copies[1]


def test_gains_bench_steps_are_scaled_by_8_over_gain():
    text = run.DECKS["front_gains"].read_text()
    steps = {(int(gain), int(copy)): value for gain, copy, value in re.findall(r"(?m)^xg(\d)s(\d)\s.*step=(\S+)$", text)}
    assert len(steps) == 3 * run.GAIN_COPIES
    for (gain, copy), value in steps.items():
        millivolts = 0.0 if value == "0" else float(value.removesuffix("m"))
        assert millivolts == pytest.approx((0.0, 40.0, 64.0)[copy] * 8 / gain)
    for gain in (1, 2, 4):
        assert f"static_gain gain={gain}" in text


def test_gain_inputs_are_read_from_their_own_group(tmp_path):
    write_front(tmp_path)
    write_front_gains(tmp_path)
    write_ramp(tmp_path)
    low = run.channel_inputs(tmp_path, 2)
    assert low.gain == 2
    assert low.column_mv == (0.0, 160.0, 256.0)
    assert low.out_step_mv[1] == pytest.approx(2.0 + 7.9 * 40)
    assert low.division == run.channel_inputs(tmp_path).division
    assert run.channel_inputs(tmp_path, 8).column_mv == tuple(STEPS)


@pytest.mark.parametrize("skip", ["inject_mv_gain1_2", "column_step_mv_gain4_0"])
def test_missing_gain_figure_fails(tmp_path, skip):
    write_front_gains(tmp_path, skip=skip)
    write_ramp(tmp_path)
    with pytest.raises(spice_log.LogError):
        run.channel_inputs(tmp_path, 1 if "gain1" in skip else 4)


def test_step_codes_and_noise_at_every_gain(tmp_path):
    write_front(tmp_path)
    write_front_gains(tmp_path)
    write_ramp(tmp_path)
    channels = {gain: run.channel_inputs(tmp_path, gain) for gain in transfer.GAINS}
    parts = dict.fromkeys(run.noise.PARTS, 1.0)
    found = run.gain_figures(channels, parts, 520)
    steps = [found[f"model_step_codes_gain{gain}"] for gain in transfer.GAINS]
    assert max(steps) - min(steps) <= 1
    assert steps[-1] == transfer.step_codes(channels[8], 40.0, 520)
    assert found["noise_total_gain8_uv"] == pytest.approx(3.0)
    assert found["noise_total_gain1_uv"] > found["noise_total_gain2_uv"] > found["noise_total_gain8_uv"]


def test_gain1_error_is_model_minus_transistor(tmp_path):
    write_front_gains(tmp_path)
    write_ramp(tmp_path)
    write_convert(tmp_path, dark=9, step=640, deck="convert_gain1")
    channel = run.channel_inputs(tmp_path, 1)
    transistor = run.transistor_codes(tmp_path, "convert_gain1")
    found = run.gain1_figures(channel, transistor, 520)
    assert found["transistor_step_codes_gain1"] == 631
    assert found["transistor_dark_code_gain1"] == 9
    assert found["code_error_gain1_lsb"] == transfer.step_codes(channel, 320.0, 520) - 631


@pytest.mark.parametrize("corner, gain1, parallel", [("typical", True, 3), ("slow", False, 2), ("fast", False, 2)])
def test_gain1_conversion_at_typical_only(monkeypatch, corner, gain1, parallel):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    names, count = run.corner_decks()
    assert ("convert_gain1" in names) == gain1
    assert count == parallel
    assert names[0] == "convert" and "front_gains" in names


def test_missing_corner_name_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(run.InputMissing):
        run.corner_decks()


def test_any_failed_deck_fails_the_run(tmp_path, monkeypatch):
    ran = []

    def simulate(text, folder):
        ran.append(folder.name)
        if folder.name == "convert_gain1":
            raise run.decks.DeckError(f"ngspice exited with 1 in {folder}")

    monkeypatch.setattr(run.decks, "assemble", lambda *arguments: "")
    monkeypatch.setattr(run.decks, "simulate", simulate)
    with pytest.raises(run.decks.DeckError, match="convert_gain1"):
        run.run_decks(None, None, tmp_path, tuple(run.DECKS), 3)
    assert sorted(ran) == sorted(run.DECKS)


def test_transfer_file(tmp_path):
    write_front(tmp_path)
    write_ramp(tmp_path)
    codes, edges, dnl, inl = run.span_linearity(run.channel_inputs(tmp_path))
    run.write_transfer(tmp_path / "transfer.csv", codes, edges, dnl, inl)
    lines = (tmp_path / "transfer.csv").read_text().splitlines()
    assert lines[0] == "code,edge_mv,dnl_lsb,inl_lsb"
    first = lines[1].split(",")
    assert int(first[0]) == codes[0] and float(first[1]) == pytest.approx(edges[0], abs=1e-6)
    assert len(lines) == len(codes)
    assert np.all(np.diff([float(line.split(",")[1]) for line in lines[1:]]) > 0)


def test_missing_corner_files_fail(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(run.InputMissing):
        run.corner_files()
