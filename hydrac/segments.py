# ============================================================================
# segments.py  Code segments of a transmitter bench waveform
# ============================================================================

from dataclasses import dataclass, replace

import numpy as np

from hydrac.wave import MeasureError, crossings

# ----------------------------------------------------------------------------
# Carrier and code timing
# ----------------------------------------------------------------------------

CARRIER_HZ     = 433.92e6
PERIOD         = 1 / CARRIER_HZ
HOLD_PERIODS   = 12
WINDOW_PERIODS = 4
CLOCK_PERIODS  = 4

I_BITS       = [f"ci{bit}" for bit in range(6, -1, -1)]
Q_BITS       = [f"cq{bit}" for bit in range(6, -1, -1)]
CODE_COLUMNS = I_BITS + Q_BITS + ["range_full"]

# Bits of one code change cross within an edge time of each other, so
# crossings closer than this are one change.
SAME_CHANGE = PERIOD / 4

# Lets a deck stop exactly at the end of its last window.
END_SLACK = 1e-4 * PERIOD

# The carrier period of a segment is read from clk_code, a quarter of the
# carrier. Its crossings fall between the simulator's steps and are read to
# about 2 ps, up to 5e-4 of a clock period, and the phasor's phase grows
# with absolute time, so that error would turn a segment 100 ns into the run
# by several degrees. A measured carrier within 0.1 % of the nominal is
# therefore taken as exactly nominal, which the decks' clock is. A code clock
# more than 10 % off is a divider fault, not another carrier, and clock
# periods that differ by more than 1 % within a hold are not a steady clock.
NOMINAL_WITHIN = 1e-3
CARRIER_RANGE  = 0.10
CLOCK_SPREAD   = 0.01


@dataclass(frozen=True)
class Segment:
    capture: float
    code_i:  int
    code_q:  int
    full:    bool
    hold:    int = HOLD_PERIODS
    period:  float = PERIOD

    @property
    def key(self):
        return (self.code_i, self.code_q, self.full)

    @property
    def start(self):
        return self.capture + (self.hold - WINDOW_PERIODS) * self.period

    @property
    def stop(self):
        return self.capture + self.hold * self.period


def describe(key):
    code_i, code_q, full = key
    return f"({code_i},{code_q}) {'full' if full else 'low'} range"


def nanoseconds(time):
    return f"{time * 1e9:.3f} ns"


# ----------------------------------------------------------------------------
# Segment search
# ----------------------------------------------------------------------------

def find_segments(wave, hold=HOLD_PERIODS, holds=None):
    """Segments in capture order; holds maps a code to its hold in carrier periods, others take hold."""
    holds = holds or {}
    time = wave.time
    level = wave.logic_threshold()
    reset = wave["rst_n"]

    edges, rising = crossings(time, wave["clk_code"], level)
    edges = edges[rising]

    # code changes out of reset
    changes = np.sort(np.concatenate([crossings(time, wave[name], level)[0] for name in CODE_COLUMNS]))
    changes = changes[np.interp(changes, time, reset) > level]
    if changes.size == 0:
        return []

    # capturing clock edges
    following = np.searchsorted(edges, changes, side="right")
    if following[-1] == edges.size:
        raise MeasureError(f"{wave.path}: no clk_code rising edge after the code change at "
                           f"{nanoseconds(changes[-1])} (truncated waveform)")
    captured_at = edges[following]

    captures = np.unique(captured_at)
    segments = []
    for index, capture in enumerate(captures):
        segment = _read_code(wave, capture, level, hold)
        periods = holds.get(segment.key, hold)
        period = carrier_period(wave, edges, capture, periods)
        stop = capture + periods * period
        if stop > time[-1] + END_SLACK:
            raise MeasureError(f"{wave.path}: the waveform ends at {nanoseconds(time[-1])}, before the window of "
                               f"the segment captured at {nanoseconds(capture)} closes at {nanoseconds(stop)} "
                               f"(truncated waveform)")

        # Only the next segment's change may fall inside the hold.
        inside = (changes >= capture) & (changes <= stop)
        if inside.any():
            last = changes[inside].max()
            early = inside & ((captured_at < stop - period / 2) | (changes < last - SAME_CHANGE))
            if early.any():
                raise MeasureError(f"{wave.path}: the code changes at {nanoseconds(changes[early][0])}, inside "
                                   f"the {periods}-period hold of the segment captured at {nanoseconds(capture)}")

        # A longer hold would put the window before the end of the code.
        if index + 1 < captures.size and captures[index + 1] > stop + period / 2:
            raise MeasureError(f"{wave.path}: the segment captured at {nanoseconds(capture)} holds its code until "
                               f"{nanoseconds(captures[index + 1])}, past the end of its {periods}-period hold "
                               f"at {nanoseconds(stop)}")

        segments.append(replace(segment, hold=periods, period=period))
    return segments


def carrier_period(wave, edges, capture, hold):
    """Carrier period over a hold, from the clk_code rising edges that it spans."""
    first = int(np.searchsorted(edges, capture))
    spanned = edges[first:first + max(1, hold // CLOCK_PERIODS) + 1]
    if spanned.size < 2:
        raise MeasureError(f"{wave.path}: no clk_code period follows the capture at {nanoseconds(capture)}, "
                           f"so the carrier period is unknown (truncated waveform)")

    clocks = np.diff(spanned)
    if clocks.max() - clocks.min() > CLOCK_SPREAD * clocks.mean():
        raise MeasureError(f"{wave.path}: clk_code periods from {nanoseconds(clocks.min())} to "
                           f"{nanoseconds(clocks.max())} after the capture at {nanoseconds(capture)}, "
                           f"not a steady clock")

    period = (spanned[-1] - spanned[0]) / (CLOCK_PERIODS * clocks.size)
    if abs(period / PERIOD - 1) <= NOMINAL_WITHIN:
        return PERIOD
    if abs(period / PERIOD - 1) > CARRIER_RANGE:
        raise MeasureError(f"{wave.path}: clk_code after the capture at {nanoseconds(capture)} gives a carrier "
                           f"of {1e-6 / period:.2f} MHz, more than {100 * CARRIER_RANGE:.0f} % from "
                           f"{CARRIER_HZ / 1e6:.2f} MHz")
    return float(period)


def _read_code(wave, capture, level, hold):
    bits = {name: bool(np.interp(capture, wave.time, wave[name]) > level) for name in CODE_COLUMNS}
    return Segment(capture, _signed(bits, "ci"), _signed(bits, "cq"), bits["range_full"], hold)


def _signed(bits, prefix):
    magnitude = sum(1 << bit for bit in range(6) if bits[f"{prefix}{bit}"])
    return -magnitude if bits[f"{prefix}6"] else magnitude
