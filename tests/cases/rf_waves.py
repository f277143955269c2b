# ============================================================================
# rf_waves.py  Synthetic transmitter bench waveforms for the RF tests
# ============================================================================

import math

import numpy as np

from hydrac.wave import Wave

# ----------------------------------------------------------------------------
# Bench timing
# ----------------------------------------------------------------------------

CARRIER_HZ    = 433.92e6
PERIOD        = 1 / CARRIER_HZ
OMEGA         = 2 * math.pi * CARRIER_HZ
VDD           = 1.8
EDGE          = 0.02 * PERIOD
RESET_PERIODS = 3
FIRST_CHANGE  = 6
HOLD_PERIODS  = 12
SHORT_HOLD    = 8
CLOCK_PERIODS = 4
LATENCY       = 0.5 * PERIOD

QUADRANT_CODES = [(63, 63, True), (-63, 63, True), (-63, -63, True), (63, -63, True)]
MODE_CODES     = [(63, 63, True), (63, 63, False), (0, 0, True)]
AXIS_CODES     = [(63, 0, True), (0, 63, True)]
SUPERPOSITION_CODES = [(63, 0, True), (0, 63, True), (63, 63, True)]
BENCH_CODES    = {"tx_quadrants": QUADRANT_CODES, "tx_modes": MODE_CODES, "tx_axes": AXIS_CODES,
                  "tx_superposition": SUPERPOSITION_CODES}

# Codes that the benches hold for 8 periods; the turn-on to full code or to
# (63,0), the sign steps, the range step and any other code keep 12.
SHORT_CODES = {(0, 0, True), (0, 63, True)}

BITS    = [f"c{path}{bit}" for path in "iq" for bit in range(6, -1, -1)]
COLUMNS = ["time", "rf", "vdd_src", "i_vdd", "vpa_src", "i_vpa", "clk_code", "rst_n", "range_full"] + BITS


def normal(code):
    code_i, code_q, full = code
    return (int(code_i), int(code_q), bool(full))


def code_bits(code):
    """Sign-magnitude bits in column order; a float -0.0 sets the sign of a zero."""
    code_i, code_q, full = code
    bits = []
    for value in (code_i, code_q):
        magnitude = abs(int(value))
        bits.append(1.0 if math.copysign(1.0, value) < 0 else 0.0)
        bits.extend(float(magnitude >> bit & 1) for bit in range(5, -1, -1))
    return [1.0 if full else 0.0] + bits


def holds_of(codes):
    """Hold of each code in carrier periods."""
    return [SHORT_HOLD if normal(code) in SHORT_CODES else HOLD_PERIODS for code in codes]


def capture_times(codes, holds=None):
    """Clock edge crossings that capture each code, in seconds."""
    holds = holds or holds_of(codes)
    starts = np.concatenate(([0], np.cumsum(holds)[:-1]))
    return (FIRST_CHANGE + 2 + starts) * PERIOD + EDGE / 2

# ----------------------------------------------------------------------------
# Carrier models
# ----------------------------------------------------------------------------

def ideal(code, full_volts=1.0, low_ratio=0.25):
    code_i, code_q, full = code
    return full_volts * (1.0 if full else low_ratio) * complex(code_i, code_q) / 63


def sine(carriers=None):
    """Carrier Re{X exp(j w t)} for each code, from the table or ideal."""
    carriers = carriers or {}

    def rf(time, code, capture):
        carrier = carriers.get(code, ideal(code))
        return np.real(carrier * np.exp(1j * OMEGA * time))
    return rf


# Sign 0 window centres in degrees: lo_ip 0-90 and lo_qp 270-360 on drain p,
# lo_in 180-270 and lo_qn 90-180 on drain n.
P_CENTRE   = {"i": 45.0, "q": 315.0}
N_CENTRE   = {"i": 225.0, "q": 135.0}
PULSE_EDGE = 4.0

# Pulse corners in degrees, placed in the time grid as ngspice places its breakpoints.
PULSE_KNOTS = sorted((centre + side * (45.0 + ramp)) % 360.0
                     for centre in (45.0, 135.0, 225.0, 315.0)
                     for side in (-1, 1)
                     for ramp in (-PULSE_EDGE / 2, PULSE_EDGE / 2))


def quarter(theta, centre):
    distance = np.abs((theta - centre + 180.0) % 360.0 - 180.0)
    return np.clip((45.0 + PULSE_EDGE / 2 - distance) / PULSE_EDGE, 0.0, 1.0)


def pulse_train(volts_per_lsb=0.01, swap_paths=False, invert_q=False):
    """Balun output of ideal 25% cells; sign 1 swaps a path's p and n pulses."""

    def rf(time, code, capture):
        code_i, code_q, full = code
        if swap_paths:
            code_i, code_q = code_q, code_i
        theta = np.degrees(OMEGA * time) % 360.0
        drain_p = np.zeros_like(time)
        drain_n = np.zeros_like(time)
        for path, value, inverted in (("i", code_i, False), ("q", code_q, invert_q)):
            p_centre, n_centre = P_CENTRE[path], N_CENTRE[path]
            if (value < 0) != inverted:
                p_centre, n_centre = n_centre, p_centre
            drain_p += abs(value) * quarter(theta, p_centre)
            drain_n += abs(value) * quarter(theta, n_centre)
        return volts_per_lsb * (1.0 if full else 0.25) * (drain_p - drain_n)
    return rf

# ----------------------------------------------------------------------------
# Waveform assembly
# ----------------------------------------------------------------------------

def time_grid(stop, points, seed, knots=None):
    """Random steps of 0.3 to 1.7 times PERIOD / points, plus knots (degrees) in every period."""
    rng = np.random.default_rng(seed)
    step = PERIOD / points
    steps = rng.uniform(0.3, 1.7, int(1.2 * stop / step) + 16) * step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    if knots is not None:
        periods = np.arange(int(stop / PERIOD) + 1)
        extra = (periods[:, None] + np.asarray(knots)[None, :] / 360.0).ravel() * PERIOD
        time = np.unique(np.concatenate((time, extra)))
    return np.append(time[time < stop], stop)


def ramps(time, initial, events):
    """Logic level with EDGE-long ramps at each (start, level) event."""
    points, levels = [0.0], [initial]
    for start, level in events:
        points += [start, start + EDGE]
        levels += [levels[-1], level]
    return np.interp(time, points, levels)


def control_columns(time, changes, codes, preset=None):
    """Code, reset and clk_code columns; preset is a code applied while reset is asserted."""
    bit_events = [(change, code_bits(code)) for change, code in zip(changes, codes)]
    if preset is not None:
        bit_events.insert(0, (1.0 * PERIOD, code_bits(preset)))
    start_bits = code_bits((0, 0, True))
    data = {"time": time}
    for column, name in enumerate(["range_full"] + BITS):
        data[name] = VDD * ramps(time, start_bits[column], [(t, bits[column]) for t, bits in bit_events])
    data["rst_n"] = VDD * ramps(time, 0.0, [(RESET_PERIODS * PERIOD, 1.0)])

    phase = np.mod(time, CLOCK_PERIODS * PERIOD)
    half = CLOCK_PERIODS / 2 * PERIOD
    data["clk_code"] = VDD * np.interp(phase, [0, EDGE, half, half + EDGE, 2 * half], [0, 1, 1, 0, 0])
    return data


def bench_wave(codes, rf=None, currents=None, points=100, seed=1, preset=None, tail_periods=1.0, knots=None,
               holds=None):
    """Columns of a bench that holds each code for 8 or 12 carrier periods, as the benches do.

    currents maps a code to (i_vdd, i_vpa) in amperes. preset is a code
    applied while reset is still asserted. holds replaces the hold of each
    code in carrier periods.
    """
    rf = rf or sine()
    currents = currents or {}
    holds = holds or holds_of(codes)
    captures = capture_times(codes, holds)
    changes = captures - 2 * PERIOD - EDGE / 2
    stop = captures[-1] + (holds[-1] + tail_periods) * PERIOD
    time = time_grid(stop, points, seed, knots)

    data = control_columns(time, changes, codes, preset)

    # carrier and supply currents, a latency after each capture
    held = [(0.0, (0, 0, True))] + list(zip(captures + LATENCY, map(normal, codes)))
    bounds = [start for start, _ in held] + [np.inf]
    data["rf"] = np.zeros_like(time)
    data["i_vdd"] = np.zeros_like(time)
    data["i_vpa"] = np.zeros_like(time)
    for (start, code), end in zip(held, bounds[1:]):
        span = (time >= start) & (time < end)
        data["rf"][span] = rf(time[span], code, start)
        core, drain = currents.get(code, (1e-3, 2e-3))
        data["i_vdd"][span] = core
        data["i_vpa"][span] = drain
    data["vdd_src"] = np.full_like(time, VDD)
    data["vpa_src"] = np.full_like(time, VDD)
    return data


def write_wave(path, data, names=None):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = names or COLUMNS
    matrix = np.column_stack([data[name] for name in names])
    header = " " + "".join(f"{name:<16s}" for name in names).rstrip()
    np.savetxt(path, matrix, fmt="% .8e", delimiter="  ", header=header, comments="")
    return path


def as_wave(data, names=None):
    names = names or COLUMNS
    return Wave("synthetic", list(names), np.column_stack([data[name] for name in names]))
