# ============================================================================
# array_codes.py  Static code currents and linearity of one array
# ============================================================================

import sys

import numpy as np

from hydrac.wave import MeasureError, read_wave, run_command, wave_argument

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

CODES      = 64
FILE_NAME  = "array_codes.txt"
COLUMNS    = ["time", "i_out", "code"]

WINDOW     = 0.4
SETTLE_LSB = 0.01
LENGTH_TOL = 0.01

# The staircase column is in volts per code. A step ends where the staircase
# first rises this far above its code, at the foot of the next edge.
STEP_MARGIN = 0.02

USAGE = "usage: python3 -m hydrac.array_codes [WAVE]"

# ----------------------------------------------------------------------------
# Steps from the code staircase
# ----------------------------------------------------------------------------

def step_bounds(wave):
    """Start and end times of codes 0 to 63, as 65 bounds."""
    time, level = wave.time, wave["code"]
    if abs(level[0]) > STEP_MARGIN:
        raise MeasureError(f"{wave.path}: the code staircase starts at {level[0]:g}, not at code 0")

    bounds = [time[0]]
    for code in range(CODES - 1):
        threshold = code + STEP_MARGIN
        above = np.flatnonzero(level > threshold)
        if above.size == 0:
            raise MeasureError(f"{wave.path}: the code staircase stops at code {code}, so there are fewer than "
                               f"{CODES} steps (truncated waveform?)")
        after = above[0]
        before = after - 1
        fraction = (threshold - level[before]) / (level[after] - level[before])
        bounds.append(time[before] + fraction * (time[after] - time[before]))
    bounds.append(time[-1])

    if abs(level[-1] - (CODES - 1)) > STEP_MARGIN:
        raise MeasureError(f"{wave.path}: the code staircase ends at {level[-1]:g}, not at code {CODES - 1}")
    return np.array(bounds)


def check_lengths(wave, bounds):
    lengths = np.diff(bounds)
    step = float(np.median(lengths))
    if not step > 0:
        raise MeasureError(f"{wave.path}: the code steps have no length")
    for code, length in enumerate(lengths):
        if abs(length - step) > LENGTH_TOL * step:
            raise MeasureError(f"{wave.path}: code {code} is held for {length * 1e9:.3f} ns against "
                               f"{step * 1e9:.3f} ns for most codes (truncated waveform?)")
    return step

# ----------------------------------------------------------------------------
# Window averages
# ----------------------------------------------------------------------------

def average(time, value, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / (2 * (stop - start))


def window_level(wave, start, stop):
    """Mean i_out over the window, and its drift from the first half to the second."""
    time, current = wave.time, wave["i_out"]
    middle = (start + stop) / 2
    early = average(time, current, start, middle)
    late = average(time, current, middle, stop)

    # Twice the step between the half means is the whole change of a ramp.
    return (early + late) / 2, 2 * (late - early)

# ----------------------------------------------------------------------------
# Code currents and linearity
# ----------------------------------------------------------------------------

def wave_currents(wave):
    wave.require(COLUMNS)
    bounds = step_bounds(wave)
    step = check_lengths(wave, bounds)

    currents = np.empty(CODES)
    drifts = np.empty(CODES)
    for code in range(CODES):
        stop = bounds[code + 1]
        start = stop - WINDOW * step
        held = (wave.time >= start) & (wave.time <= stop)
        if np.abs(wave["code"][held] - code).max(initial=0) > STEP_MARGIN:
            raise MeasureError(f"{wave.path}: the code staircase leaves code {code} inside its window")
        currents[code], drifts[code] = window_level(wave, start, stop)

    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError(f"{wave.path}: i_out at code {CODES - 1} ({currents[-1] * 1e6:g} uA) is not above "
                           f"code 0 ({currents[0] * 1e6:g} uA)")
    worst = int(np.argmax(np.abs(drifts)))
    if abs(drifts[worst]) > SETTLE_LSB * lsb:
        raise MeasureError(f"{wave.path}: code {worst} is not settled, its i_out moves by "
                           f"{drifts[worst] / lsb:+.4f} LSB across the last {WINDOW:.0%} of its step")
    return currents


def code_currents(path):
    """The settled i_out of codes 0 to 63 in A, from an array_codes waveform."""
    return wave_currents(read_wave(path))


def linearity(currents):
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,):
        raise MeasureError(f"expected {CODES} code currents, got {currents.size}")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError("the current at the top code is not above the current at code 0")

    line = currents[0] + lsb * np.arange(CODES)
    figures = {
        "array_inl_lsb": float(np.max(np.abs(currents - line)) / lsb),
        "array_dnl_lsb": float(np.max(np.abs(np.diff(currents) / lsb - 1))),
        "array_lsb_ua":  float(lsb * 1e6),
        "array_full_ua": float(currents[-1] * 1e6),
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} has no finite value")
    return figures


def measure(path):
    return linearity(code_currents(path))

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    return run_command(lambda: measure(wave_argument(arguments, FILE_NAME, USAGE)), arguments, USAGE)


if __name__ == "__main__":
    sys.exit(main())
