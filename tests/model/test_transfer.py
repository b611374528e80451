# ============================================================================
# test_transfer.py  Codes and transfer of the channel model
# ============================================================================

import dataclasses

import numpy as np
import pytest

from model import linearity, transfer

COLUMN = tuple(float(step) for step in range(0, 65, 8))


def channel(gain=8.0, bow_mv=0.0, inject_mv=0.0, settle_mv=0.0, division=transfer.NOMINAL_DIVISION,
            droop=0.0, delay=1.5, points=COLUMN):
    """A channel whose delay of 1.5 codes leaves every edge half a code from the count's."""
    column = np.asarray(points)
    fraction = column / 64
    out = gain * column + 4 * bow_mv * fraction * (1 - fraction)
    return transfer.Channel(
        column_mv=tuple(column),
        out_step_mv=tuple(out),
        settle_error_mv=tuple(settle_mv * np.ones_like(column)),
        inject_mv=tuple(inject_mv * np.ones_like(column)),
        division=division,
        droop_mv_per_us=droop,
        delay_signal_codes=(0.0, 24.0, 200.0),
        delay_codes=(delay, delay, delay),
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


def test_droop_over_the_time_to_the_trip():
    rate = -0.05
    model = channel(droop=rate)
    trip = float(transfer.trip_cycles(model, 40.0))
    expected = rate * transfer.CYCLE_US * (transfer.RAMP_CYCLE + trip - transfer.SIGNAL_CYCLE) / 0.5
    assert trip - 649.5 == pytest.approx(expected, rel=1e-9)
    assert -3.2 < expected < -2.8
    assert transfer.step_codes(model) < 640


def test_delay_between_its_points():
    model = dataclasses.replace(channel(), delay_codes=(1.0, 2.0, 3.0))
    assert float(transfer.delay_codes(model, 12.0)) == pytest.approx(1.5)
    assert float(transfer.delay_codes(model, 500.0)) == pytest.approx(3.0)


def test_codes_stay_in_ten_bits():
    model = channel()
    assert int(transfer.code(model, 80.0)) == 1023
    assert int(transfer.code(model, -5.0)) == 0


@pytest.mark.parametrize("change", [
    {"inject_mv": (0.0,) * 8},
    {"out_step_mv": tuple(16.0 * np.array(COLUMN))},
    {"out_step_mv": tuple(-8.0 * np.array(COLUMN))},
    {"column_mv": tuple(reversed(COLUMN))},
    {"division": float("nan")},
    {"division": 2 * transfer.NOMINAL_DIVISION},
    {"droop_mv_per_us": None},
    {"delay_codes": ()},
])
def test_garbled_inputs_fail(change):
    with pytest.raises(transfer.InputError):
        dataclasses.replace(channel(), **change)
