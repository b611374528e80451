# ============================================================================
# test_transfer.py  Codes and transfer of the channel model
# ============================================================================

import dataclasses

import numpy as np
import pytest

from model import linearity, transfer

COLUMN = tuple(float(step) for step in range(0, 65, 8))


# Times from the signal to the trip of the ramp bench's lines with a delay of 1.5 codes
LINE_TRIP_US = ((204 + 9.5 - 112) * 0.04, (204 + 33.5 - 112) * 0.04, (204 + 209.5 - 112) * 0.04)


def channel(gain=8.0, bow_mv=0.0, inject_mv=0.0, settle_mv=0.0, division=transfer.NOMINAL_DIVISION,
            droop=0.0, delay=1.5, points=COLUMN, drift=0.0, setting=8):
    """A channel whose delay of 1.5 codes leaves every edge half a code from the count's.

    drift is the railed line's drift in codes per us, which the late line
    20 us later shows. At a lower setting of the amplifier the column points
    and the gain are scaled by 8 / setting.
    """
    column = np.asarray(points) * 8 / setting
    fraction = column * setting / 512
    out = gain * setting / 8 * column + 4 * bow_mv * fraction * (1 - fraction)
    return transfer.Channel(
        column_mv=tuple(column),
        out_step_mv=tuple(out),
        settle_error_mv=tuple(settle_mv * np.ones_like(column)),
        inject_mv=tuple(inject_mv * np.ones_like(column)),
        division=division,
        droop_mv_per_us=droop,
        line_signal_mv=(0.0, 12.0, 100.0),
        pedestal_mv=(4.0 * division / transfer.NOMINAL_DIVISION,) * 3,
        delay_codes=(delay, delay, delay),
        line_trip_us=LINE_TRIP_US,
        late_delay_codes=delay + 20 * drift,
        late_trip_us=LINE_TRIP_US[-1] + 20,
        gain=setting,
    )


def span(model):
    codes, edges = transfer.code_edges(model)
    inside = (edges >= 0) & (edges <= 64)
    return codes[inside], edges[inside]


def test_ideal_channel_reads_the_pedestal_and_640_codes():
    model = channel()
    assert int(transfer.code(model, 0.0)) == 8
    assert transfer.step_codes(model) == 640
    assert float(transfer.continuous_code(model, 40.0)) == pytest.approx(648.5)


def test_ideal_transfer_has_zero_dnl_and_inl():
    codes, edges = span(channel())
    assert codes[0] == 9 and codes[-1] == 1023
    assert edges[0] == pytest.approx(0.5 * transfer.COLUMN_LSB_MV, abs=1e-6)
    assert np.allclose(np.diff(edges), transfer.COLUMN_LSB_MV, atol=1e-6)
    assert abs(linearity.worst(linearity.dnl(edges))) < 1e-3
    assert abs(linearity.worst(linearity.inl(edges))) < 1e-3


def test_gain_error_of_one_percent():
    model = channel(gain=8.08)
    assert transfer.step_codes(model) == 646
    codes, edges = span(model)
    ideal_first = (codes[0] - 8.5) * transfer.COLUMN_LSB_MV
    distance = linearity.inl_from_line(edges, ideal_first, transfer.COLUMN_LSB_MV)
    assert linearity.worst(distance) == pytest.approx(-(codes[-1] - codes[0]) * 0.01 / 1.01, rel=0.01)


def test_bow_of_one_code_at_hold_gives_its_inl():
    model = channel(bow_mv=transfer.HOLD_LSB_MV, points=np.linspace(0, 64, 65))
    codes, edges = span(model)
    assert linearity.worst(linearity.inl(edges)) == pytest.approx(-1.0, rel=0.03)
    twice = channel(bow_mv=2 * transfer.HOLD_LSB_MV, points=np.linspace(0, 64, 65))
    assert linearity.worst(linearity.inl(span(twice)[1])) == pytest.approx(-2.0, rel=0.03)


def test_injection_and_settling_move_both_lines():
    model = channel(inject_mv=transfer.HOLD_LSB_MV)
    assert int(transfer.code(model, 0.0)) == 9
    assert transfer.step_codes(model) == 640
    lower = channel(settle_mv=-transfer.HOLD_LSB_MV)
    assert int(transfer.code(lower, 0.0)) == 7


def test_injection_against_level_moves_the_step():
    model = dataclasses.replace(channel(), inject_mv=tuple(np.linspace(0, 2, len(COLUMN))))
    assert float(transfer.continuous_code(model, 64.0) - transfer.continuous_code(model, 0.0)) == pytest.approx(1024 + 4)


def test_larger_division_gives_fewer_codes():
    model = channel(division=1.01 * transfer.NOMINAL_DIVISION)
    assert transfer.code_size_mv(model) == pytest.approx(0.505)
    assert transfer.step_codes(model) in (633, 634)
    assert float(transfer.continuous_code(model, 40.0) - transfer.continuous_code(model, 0.0)) == pytest.approx(640 / 1.01)


def test_delay_adds_codes():
    assert int(transfer.code(channel(delay=2.5), 0.0)) == 9
    assert int(transfer.code(channel(delay=0.5), 0.0)) == 7


def test_drift_over_the_time_to_the_trip():
    rate = -0.1
    model = channel(drift=rate)
    assert transfer.drift_codes_per_us(model) == pytest.approx(rate)
    assert float(transfer.continuous_code(model, 0.0)) == pytest.approx(8.5)
    assert float(transfer.continuous_code(model, 12.0 / 8)) == pytest.approx(32.5)
    full = float(transfer.continuous_code(model, 40.0))
    windowed = float(transfer.continuous_code(model, 40.0, window=520))
    assert full - windowed == pytest.approx(rate * 520 * transfer.CYCLE_US, rel=0.01)
    assert transfer.step_codes(model) < transfer.step_codes(model, window=520)
    twice = channel(drift=2 * rate)
    assert float(transfer.continuous_code(twice, 40.0)) - 648.5 == pytest.approx(2 * (full - 648.5), rel=0.01)


def test_droop_of_b_is_part_of_the_drift():
    model = channel(drift=-0.1, droop=-0.02)
    assert transfer.droop_codes_per_us(model) == pytest.approx(-0.04)
    assert transfer.reference_drift_codes_per_us(model) == pytest.approx(-0.06)
    assert float(transfer.continuous_code(model, 40.0)) == pytest.approx(
        float(transfer.continuous_code(channel(drift=-0.1), 40.0)))


def test_no_drift_leaves_the_window_out():
    model = channel()
    assert float(transfer.continuous_code(model, 40.0, window=520)) == pytest.approx(648.5)


def test_delay_between_its_points():
    model = dataclasses.replace(channel(), delay_codes=(1.0, 2.0, 3.0), late_delay_codes=3.0)
    assert float(transfer.delay_codes(model, 6.0)) == pytest.approx(1.5)
    assert float(transfer.delay_codes(model, 500.0)) == pytest.approx(3.0)


def test_short_pedestal_of_the_dark_line():
    model = dataclasses.replace(channel(), pedestal_mv=(3.5, 4.0, 4.0))
    assert int(transfer.code(model, 0.0)) == 7
    assert transfer.step_codes(model) == 641


def test_codes_stay_in_ten_bits():
    model = channel()
    assert int(transfer.code(model, 80.0)) == 1023
    assert int(transfer.code(model, -5.0)) == 0


# ----------------------------------------------------------------------------
# Lower gains
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("setting", transfer.GAINS)
def test_ideal_channel_reads_640_codes_at_every_gain(setting):
    model = channel(setting=setting)
    step = transfer.at_gain(model, 40.0)
    assert step == pytest.approx(320.0 / setting)
    assert int(transfer.code(model, 0.0)) == 8
    assert transfer.step_codes(model, step) == 640
    assert transfer.step_codes(model, step, window=520) == 640


def test_codes_at_gain_2_are_four_times_as_wide():
    model = channel(setting=2)
    assert transfer.span_mv(model) == (0.0, 256.0)
    codes, edges = transfer.code_edges(model)
    inside = (edges >= 0) & (edges <= 256)
    assert codes[inside][0] == 9 and codes[inside][-1] == 1023
    assert np.allclose(np.diff(edges[inside]), 4 * transfer.COLUMN_LSB_MV, atol=1e-5)


def test_gain_error_at_gain_1():
    model = channel(gain=8.08, setting=1)
    assert transfer.step_codes(model, 320.0) == 646


def test_rows_at_another_gain_than_the_setting_fail():
    with pytest.raises(transfer.InputError, match="no gain"):
        dataclasses.replace(channel(), gain=1)
    with pytest.raises(transfer.InputError, match="no gain 3"):
        dataclasses.replace(channel(), gain=3)


@pytest.mark.parametrize("change", [
    {"inject_mv": (0.0,) * 8},
    {"out_step_mv": tuple(16.0 * np.array(COLUMN))},
    {"out_step_mv": tuple(-8.0 * np.array(COLUMN))},
    {"column_mv": tuple(reversed(COLUMN))},
    {"division": float("nan")},
    {"division": 2 * transfer.NOMINAL_DIVISION},
    {"droop_mv_per_us": None},
    {"delay_codes": ()},
    {"pedestal_mv": (4.0, 4.0)},
    {"pedestal_mv": (8.0, 8.0, 8.0)},
    {"line_signal_mv": (100.0, 12.0, 0.0)},
    {"line_trip_us": (4.0, 5.0)},
    {"late_trip_us": LINE_TRIP_US[-1]},
    {"late_delay_codes": float("inf")},
])
def test_garbled_inputs_fail(change):
    with pytest.raises(transfer.InputError):
        dataclasses.replace(channel(), **change)
