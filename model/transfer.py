# ============================================================================
# transfer.py  Code of a column step and the 10-bit transfer
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

# ----------------------------------------------------------------------------
# Scale and line timing
# ----------------------------------------------------------------------------
CODES = 1024
COLUMN_LSB_MV = 0.0625
HOLD_LSB_MV = 0.5
RAMP_STEP_MV = 0.5228
NOMINAL_DIVISION = HOLD_LSB_MV / RAMP_STEP_MV
PEDESTAL_CODES = 8
CYCLE_US = 0.04
SIGNAL_CYCLE = 112
RAMP_CYCLE = 204
SPAN_MV = (0.0, 64.0)


class InputError(ValueError):
    pass


@dataclass(frozen=True)
class Channel:
    """Figures of the block benches at one corner.

    The amplifier rows are given at each column step of the front bench, in
    mV: the output step from the reset sample to its final value, the hold
    error at the sample instant against that final value, and the charge
    injection of the sample switch at hold. The comparator delay is given in
    codes at the points of hold signal (codes) where it was measured.
    """

    column_mv: tuple
    out_step_mv: tuple
    settle_error_mv: tuple
    inject_mv: tuple
    division: float
    droop_mv_per_us: float
    delay_signal_codes: tuple
    delay_codes: tuple

    def __post_init__(self):
        rows = (self.column_mv, self.out_step_mv, self.settle_error_mv, self.inject_mv)
        if len({len(row) for row in rows}) != 1 or len(self.column_mv) < 2:
            raise InputError("the front bench rows must have one equal length of at least 2")
        if len(self.delay_signal_codes) != len(self.delay_codes) or not self.delay_codes:
            raise InputError("the delay points and delays must have one equal, non-zero length")
        values = [*self.column_mv, *self.out_step_mv, *self.settle_error_mv, *self.inject_mv,
                  self.division, self.droop_mv_per_us, *self.delay_signal_codes, *self.delay_codes]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise InputError("every input must be a finite number")
        if np.any(np.diff(self.column_mv) <= 0) or np.any(np.diff(self.delay_signal_codes) <= 0):
            raise InputError("the column steps and delay points must rise")
        if not 0.5 < self.division / NOMINAL_DIVISION < 1.5:
            raise InputError(f"a ramp division of {self.division} is no division of this channel")
        gain = (self.out_step_mv[-1] - self.out_step_mv[0]) / (self.column_mv[-1] - self.column_mv[0])
        if not 4 < gain < 12:
            raise InputError(f"an amplifier gain of {gain:.3f} is no gain of this channel")


def line_through(x, points, values):
    """Piecewise-linear through the points, extended by the end segments."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    x = np.asarray(x, dtype=float)
    inside = np.interp(x, points, values)
    low = values[0] + (x - points[0]) * (values[1] - values[0]) / (points[1] - points[0])
    high = values[-1] + (x - points[-1]) * (values[-1] - values[-2]) / (points[-1] - points[-2])
    return np.where(x < points[0], low, np.where(x > points[-1], high, inside))


# ----------------------------------------------------------------------------
# Error terms, each in mV at hold against the reset sample
# ----------------------------------------------------------------------------
def amplified_mv(channel, column_mv):
    """Amplifier output step over the dark one, gain against output level."""
    step = line_through(column_mv, channel.column_mv, channel.out_step_mv)
    return step - channel.out_step_mv[0]


def offset_mv(channel):
    """Dark movement of hold from the reset sample to the sample instant."""
    return channel.out_step_mv[0] + channel.settle_error_mv[0]


def settling_mv(channel, column_mv):
    """Settling error at the sample instant over the dark one."""
    return line_through(column_mv, channel.column_mv, channel.settle_error_mv) - channel.settle_error_mv[0]


def injection_mv(channel, column_mv):
    return line_through(column_mv, channel.column_mv, channel.inject_mv)


def hold_signal_mv(channel, column_mv):
    return (amplified_mv(channel, column_mv) + offset_mv(channel)
            + settling_mv(channel, column_mv) + injection_mv(channel, column_mv))


def code_size_mv(channel):
    """Ramp step at hold: the nominal 0.5 mV scaled by the real division."""
    return HOLD_LSB_MV * channel.division / NOMINAL_DIVISION


def delay_codes(channel, signal_codes):
    """Comparator delay at the ramp's slope, held at its last point beyond."""
    return np.interp(signal_codes, channel.delay_signal_codes, channel.delay_codes)


# ----------------------------------------------------------------------------
# Code of a column step
# ----------------------------------------------------------------------------
def trip_cycles(channel, column_mv):
    """Cycles from the start of the ramp to the latch edge.

    The ramp crosses the reset sample after the pedestal and the hold signal,
    in steps of the real code size, and the comparator trips its delay later.
    Node B droops from the signal's arrival to the trip, which moves the
    crossing by droop over the code size per cycle, so the trip is solved
    with that term on both sides.
    """
    size = code_size_mv(channel)
    signal = hold_signal_mv(channel, column_mv) / size
    delay = delay_codes(channel, signal)
    droop = channel.droop_mv_per_us * CYCLE_US / size
    before_ramp = droop * (RAMP_CYCLE - SIGNAL_CYCLE)
    return (PEDESTAL_CODES + signal + before_ramp + delay) / (1 - droop)


def continuous_code(channel, column_mv):
    """Latched count as a real number. The count starts one cycle after the ramp."""
    return trip_cycles(channel, column_mv) - 1


def code(channel, column_mv):
    """The asynchronous latch keeps the count whole at the comparator edge."""
    return np.clip(np.floor(continuous_code(channel, column_mv)), 0, CODES - 1).astype(int)


def step_codes(channel, column_mv=40.0):
    return int(code(channel, column_mv)) - int(code(channel, 0.0))


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------
def code_edges(channel, points=40001):
    """Column step in mV at which the output turns from code - 1 to code, codes 1 to 1023.

    The transfer is evaluated on a grid a code wider than the span, so codes
    whose edge lies outside it come from the end segments of the bench rows.
    """
    margin = 8 * (PEDESTAL_CODES + 4) * COLUMN_LSB_MV
    column = np.linspace(SPAN_MV[0] - margin, SPAN_MV[1] + margin, points)
    level = continuous_code(channel, column)
    if np.any(np.diff(level) <= 0):
        raise InputError("the modelled transfer is not monotonic")
    codes = np.arange(1, CODES)
    edges = np.interp(codes, level, column, left=np.nan, right=np.nan)
    return codes, edges
