# ============================================================================
# transfer.py  Code of a column step and the 10-bit transfer
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

# ----------------------------------------------------------------------------
# Scale and line timing
# ----------------------------------------------------------------------------
CODES            = 1024
GAINS            = (1, 2, 4, 8)
FULL_GAIN        = 8
COLUMN_LSB_MV    = 0.0625
HOLD_LSB_MV      = 0.5
RAMP_STEP_MV     = 0.5228
NOMINAL_DIVISION = HOLD_LSB_MV / RAMP_STEP_MV
PEDESTAL_CODES   = 8
CYCLE_US         = 0.04
SIGNAL_CYCLE     = 112
RAMP_CYCLE       = 204
SPAN_MV          = (0.0, 64.0)
GRID_MARGIN_MV   = 6.0


class InputError(ValueError):
    pass


@dataclass(frozen=True)
class Channel:
    """Figures of the block benches at one corner.

    The amplifier rows are given at each column step of the front bench, in
    mV: the output step from the reset sample to its final value, the hold
    error at the sample instant against that final value, and the charge
    injection of the sample switch at hold. The ramp bench gives, at each of
    its lines (hold signal in mV), the pedestal at hold in mV, the comparator
    delay in codes and the time from the signal's arrival to the trip in us.
    Its railed line is run once more with the ramp late, and the delay and
    trip time of that run give the drift of the comparator's reference.
    The front rows are taken at the amplifier's gain, and the ramp rows hold
    at every gain, because the ramp bench drives hold from a source.
    """

    column_mv: tuple
    out_step_mv: tuple
    settle_error_mv: tuple
    inject_mv: tuple
    division: float
    droop_mv_per_us: float
    line_signal_mv: tuple
    pedestal_mv: tuple
    delay_codes: tuple
    line_trip_us: tuple
    late_delay_codes: float
    late_trip_us: float
    gain: int = FULL_GAIN

    def __post_init__(self):
        if self.gain not in GAINS:
            raise InputError(f"the amplifier has no gain {self.gain}")
        rows = (self.column_mv, self.out_step_mv, self.settle_error_mv, self.inject_mv)
        if len({len(row) for row in rows}) != 1 or len(self.column_mv) < 2:
            raise InputError("the front bench rows must have one equal length of at least 2")
        lines = (self.line_signal_mv, self.pedestal_mv, self.delay_codes, self.line_trip_us)
        if len({len(row) for row in lines}) != 1 or not self.delay_codes:
            raise InputError("the ramp bench rows must have one equal, non-zero length")
        values = [*self.column_mv, *self.out_step_mv, *self.settle_error_mv, *self.inject_mv,
                  self.division, self.droop_mv_per_us, *self.line_signal_mv, *self.pedestal_mv, *self.delay_codes,
                  *self.line_trip_us, self.late_delay_codes, self.late_trip_us]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise InputError("every input must be a finite number")
        if np.any(np.diff(self.column_mv) <= 0) or np.any(np.diff(self.line_signal_mv) <= 0):
            raise InputError("the column steps and the ramp bench's lines must rise")
        if not 0.5 < self.division / NOMINAL_DIVISION < 1.5:
            raise InputError(f"a ramp division of {self.division} is no division of this channel")
        nominal = PEDESTAL_CODES * HOLD_LSB_MV
        if not all(0.75 < pedestal / nominal < 1.25 for pedestal in self.pedestal_mv):
            raise InputError(f"a pedestal of {self.pedestal_mv} mV is no pedestal of this channel")
        if not self.late_trip_us > self.line_trip_us[-1] + 1:
            raise InputError("the late line must trip at least 1 us after the railed line")
        gain = (self.out_step_mv[-1] - self.out_step_mv[0]) / (self.column_mv[-1] - self.column_mv[0])
        if not 0.5 < gain / self.gain < 1.5:
            raise InputError(f"an amplifier gain of {gain:.3f} is no gain of this channel at {self.gain}")


def line_through(x, points, values):
    """Piecewise-linear through the points, extended by the end segments."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    x = np.asarray(x, dtype=float)
    inside = np.interp(x, points, values)
    low = values[0] + (x - points[0]) * (values[1] - values[0]) / (points[1] - points[0])
    high = values[-1] + (x - points[-1]) * (values[-1] - values[-2]) / (points[-1] - points[-2])
    return np.where(x < points[0], low, np.where(x > points[-1], high, inside))


def at_gain(channel, column_mv):
    """Column step at the channel's gain that gives the codes of column_mv at gain 8."""
    return column_mv * FULL_GAIN / channel.gain


def span_mv(channel):
    return tuple(at_gain(channel, end) for end in SPAN_MV)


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


def pedestal_mv(channel, signal_mv):
    """Ramp pedestal at hold, held at the ramp bench's outer lines beyond them."""
    return np.interp(signal_mv, channel.line_signal_mv, channel.pedestal_mv)


def drift_codes_per_us(channel):
    """Drift of the trip with stage 1 railed: the late line against the railed one."""
    return (channel.late_delay_codes - channel.delay_codes[-1]) / (channel.late_trip_us - channel.line_trip_us[-1])


def droop_codes_per_us(channel):
    """Droop of node B referred to hold, in codes."""
    return channel.droop_mv_per_us / code_size_mv(channel)


def reference_drift_codes_per_us(channel):
    """What the drift holds besides B's droop: the comparator's reference (node C)."""
    return drift_codes_per_us(channel) - droop_codes_per_us(channel)


def delay_codes(channel, signal_mv):
    """Comparator delay at the ramp's slope with no time to drift, held at the outer lines beyond them.

    Each line's delay holds the drift over its own time to the trip, which is
    taken out here and put back for the time of the line being modelled.
    """
    drift = droop_codes_per_us(channel) + reference_drift_codes_per_us(channel)
    own = np.asarray(channel.delay_codes) - drift * np.asarray(channel.line_trip_us)
    return np.interp(signal_mv, channel.line_signal_mv, own)


# ----------------------------------------------------------------------------
# Code of a column step
# ----------------------------------------------------------------------------
def trip_cycles(channel, column_mv, window=0):
    """Cycles from the start of a full ramp to the latch edge.

    The ramp crosses the reset sample after the pedestal and the hold signal,
    in steps of the real code size, and the comparator trips its delay later.
    The pedestal is counted in the same code size, so a pedestal of exactly
    eight ramp steps adds exactly eight codes. Node B droops and the
    comparator's reference drifts from the signal's arrival to the trip,
    which moves the trip by the drift rate per cycle, so the trip is solved
    with that term on both sides. A windowed line starts its ramp window
    codes further down, so it trips window cycles earlier and drifts less.
    """
    size = code_size_mv(channel)
    signal = hold_signal_mv(channel, column_mv)
    pedestal = pedestal_mv(channel, signal) / size
    delay = delay_codes(channel, signal)
    drift = (droop_codes_per_us(channel) + reference_drift_codes_per_us(channel)) * CYCLE_US
    to_code_zero = drift * (RAMP_CYCLE - window - SIGNAL_CYCLE)
    return (pedestal + signal / size + delay + to_code_zero) / (1 - drift)


def continuous_code(channel, column_mv, window=0):
    """Latched count as a real number. The count starts one cycle after the ramp."""
    return trip_cycles(channel, column_mv, window) - 1


def code(channel, column_mv, window=0):
    """The asynchronous latch keeps the count whole at the comparator edge."""
    return np.clip(np.floor(continuous_code(channel, column_mv, window)), 0, CODES - 1).astype(int)


def step_codes(channel, column_mv=40.0, window=0):
    """Step code less dark code, the step line converted in a window from its first code."""
    return int(code(channel, column_mv, window)) - int(code(channel, 0.0))


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------
def code_edges(channel, points=40001):
    """Column step in mV at which a full line turns from code - 1 to code, codes 1 to 1023.

    The grid reaches about 100 codes (6 mV at gain 8) beyond each end of the
    span, so that the codes under the pedestal and those past full scale get
    an edge too, from the end segments of the bench rows.
    """
    low = at_gain(channel, SPAN_MV[0] - GRID_MARGIN_MV)
    high = at_gain(channel, SPAN_MV[1] + GRID_MARGIN_MV)
    column = np.linspace(low, high, points)
    level = continuous_code(channel, column)
    if np.any(np.diff(level) <= 0):
        raise InputError("the modelled transfer is not monotonic")
    codes = np.arange(1, CODES)
    edges = np.interp(codes, level, column, left=np.nan, right=np.nan)
    return codes, edges
