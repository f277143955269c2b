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

I_BITS       = [f"ci{bit}" for bit in range(6, -1, -1)]
Q_BITS       = [f"cq{bit}" for bit in range(6, -1, -1)]
CODE_COLUMNS = I_BITS + Q_BITS + ["range_full"]

# Bits of one code change cross within an edge time of each other, so
# crossings closer than this are one change.
SAME_CHANGE = PERIOD / 4

# Lets a deck stop exactly at the end of its last window.
END_SLACK = 1e-4 * PERIOD


@dataclass(frozen=True)
class Segment:
    capture: float
    code_i:  int
    code_q:  int
    full:    bool
    hold:    int = HOLD_PERIODS

    @property
    def key(self):
        return (self.code_i, self.code_q, self.full)

    @property
    def start(self):
        return self.capture + (self.hold - WINDOW_PERIODS) * PERIOD

    @property
    def stop(self):
        return self.capture + self.hold * PERIOD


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
        stop = capture + periods * PERIOD
        if stop > time[-1] + END_SLACK:
            raise MeasureError(f"{wave.path}: the waveform ends at {nanoseconds(time[-1])}, before the window of "
                               f"the segment captured at {nanoseconds(capture)} closes at {nanoseconds(stop)} "
                               f"(truncated waveform)")

        # Only the next segment's change may fall inside the hold.
        inside = (changes >= capture) & (changes <= stop)
        if inside.any():
            last = changes[inside].max()
            early = inside & ((captured_at < stop - PERIOD / 2) | (changes < last - SAME_CHANGE))
            if early.any():
                raise MeasureError(f"{wave.path}: the code changes at {nanoseconds(changes[early][0])}, inside "
                                   f"the {periods}-period hold of the segment captured at {nanoseconds(capture)}")

        # A longer hold would put the window before the end of the code.
        if index + 1 < captures.size and captures[index + 1] > stop + PERIOD / 2:
            raise MeasureError(f"{wave.path}: the segment captured at {nanoseconds(capture)} holds its code until "
                               f"{nanoseconds(captures[index + 1])}, past the end of its {periods}-period hold "
                               f"at {nanoseconds(stop)}")

        segments.append(replace(segment, hold=periods))
    return segments


def _read_code(wave, capture, level, hold):
    bits = {name: bool(np.interp(capture, wave.time, wave[name]) > level) for name in CODE_COLUMNS}
    return Segment(capture, _signed(bits, "ci"), _signed(bits, "cq"), bits["range_full"], hold)


def _signed(bits, prefix):
    magnitude = sum(1 << bit for bit in range(6) if bits[f"{prefix}{bit}"])
    return -magnitude if bits[f"{prefix}6"] else magnitude
