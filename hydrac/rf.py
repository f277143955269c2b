# ============================================================================
# rf.py  Carrier figures of the transmitter benches
# ============================================================================

import os
import sys

import numpy as np

from hydrac.cascode import cascode_figures
from hydrac.segments import CARRIER_HZ, CODE_COLUMNS, PERIOD, describe, find_segments
from hydrac.wave import MeasureError, read_wave, run_command

# ----------------------------------------------------------------------------
# Constants and benches
# ----------------------------------------------------------------------------

OMEGA      = 2 * np.pi * CARRIER_HZ
LOAD_OHM   = 50.0
SETTLE_DB  = 0.05
SETTLE_DEG = 0.3
SMALL_DB   = 20.0

FULL_SCALE = (63, 63, True)

# Codes of each bench in order, with their holds in carrier periods. The
# turn-on to full code and the range step keep 12 periods, because their
# 8-period windows read up to 0.08 dB from the settled carrier (make
# settle). (63,63) after (0,63) keeps 12 as well, since it meets 0.05 dB at
# 8 periods by only 0.006 dB. The turn-on to (63,0) keeps 12 too: with the
# cascode gates on their replica line, its 8-period window at slow_cold
# moved by -0.073 dB while vbias recovered from the kick of 63 tails. The
# sign steps keep 12 as well: with the six-transistor gating, the window of
# (-63,63) at slow_cold moved by +0.053 dB after 8 periods, and that of
# (-63,-63) by -0.317 deg there with iref at 47.5 uA.
# Every other step is within 0.05 dB and 0.3 deg of it after 8 periods.
BENCHES = {
    "tx_quadrants":     [((63, 63, True), 12), ((-63, 63, True), 12), ((-63, -63, True), 12), ((63, -63, True), 12)],
    "tx_modes":         [((63, 63, True), 12), ((63, 63, False), 12), ((0, 0, True), 8)],
    "tx_axes":          [((63, 0, True), 12), ((0, 63, True), 8)],
    "tx_superposition": [((63, 0, True), 12), ((0, 63, True), 8), ((63, 63, True), 12)],
    "tx_model":         [((63, 0, True), 12), ((0, 63, True), 8), ((63, 44, True), 8), ((63, 56, True), 8),
                         ((63, 63, True), 8), ((63, 63, False), 12)],
}


def bench_codes(bench):
    return [key for key, _ in BENCHES[bench]]


def bench_holds(bench):
    return dict(BENCHES[bench])


COMMON_COLUMNS = ["time", "rf", "vdd_src", "clk_code", "rst_n"] + CODE_COLUMNS
SUPPLY_COLUMNS = ["i_vdd", "vpa_src", "i_vpa"]

USAGE = "usage: python3 -m hydrac.rf BENCH [WAVE]"

# ----------------------------------------------------------------------------
# Window integrals
# ----------------------------------------------------------------------------

def window(time, value, start, stop):
    first = np.searchsorted(time, start, side="right")
    last = np.searchsorted(time, stop, side="left")
    points = np.concatenate(([start], time[first:last], [stop]))
    samples = np.concatenate(([np.interp(start, time, value)], value[first:last], [np.interp(stop, time, value)]))
    return points, samples


def average(time, value, start, stop):
    points, samples = window(time, value, start, stop)
    return np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / (2 * (stop - start))


def line_phasor(time, value, start, stop, omega):
    """2/T_w times the integral of x(t) exp(-j omega t), exact for the waveform as straight lines between steps.

    The closed form of each step's integral of (a + b t) exp(-j omega t) is
    summed with its end terms telescoped, which leaves the window's two ends,
    each ramp and each jump (a step of no length). Trapezoids on the product
    moved an image rejection near 60 dBc by up to 0.15 dB on uneven steps of
    about 240 a period, as the simulator takes them.
    """
    points, samples = window(time, value, start, stop)
    turn = np.exp(-1j * omega * points)

    step = np.diff(points)
    rise = np.diff(samples)
    ramp = step > 0
    slope = np.divide(rise, step, out=np.zeros_like(rise), where=ramp)
    inner = np.where(ramp, slope * np.diff(turn) / omega ** 2, -1j * rise * turn[:-1] / omega)
    ends = 1j * (samples[-1] * turn[-1] - samples[0] * turn[0]) / omega
    return 2 * (ends + np.sum(inner)) / (stop - start)


def phasor(time, value, start, stop, period=PERIOD):
    """Carrier phasor 2/T_w times the integral of x(t) exp(-j w t), with w = 2 pi / period."""
    return line_phasor(time, value, start, stop, 2 * np.pi / period)


def settled_phasor(wave, segment, full_scale=None):
    middle = segment.start + 2 * segment.period
    early = phasor(wave.time, wave["rf"], segment.start, middle, segment.period)
    late = phasor(wave.time, wave["rf"], middle, segment.stop, segment.period)
    carrier = (early + late) / 2
    name = describe(segment.key)

    # Near-zero carriers are judged against full scale, because their own phase is noise.
    if full_scale is not None and abs(carrier) < abs(full_scale) * 10 ** (-SMALL_DB / 20):
        drift = abs(late - early) / abs(full_scale)
        if drift > 10 ** (SETTLE_DB / 20) - 1:
            raise MeasureError(f"segment {name} is not settled: its carrier moves by {100 * drift:.3f}% of full "
                               f"scale from the first to the last two periods of its window")
        return carrier

    if early == 0:
        raise MeasureError(f"segment {name} has no carrier in the first half of its window")
    ratio = late / early
    with np.errstate(divide="ignore"):
        drift_db = 20 * np.log10(abs(ratio))
    drift_deg = np.degrees(np.angle(ratio))
    if not (abs(drift_db) <= SETTLE_DB and abs(drift_deg) <= SETTLE_DEG):
        raise MeasureError(f"segment {name} is not settled: its carrier moves {drift_db:+.3f} dB and "
                           f"{drift_deg:+.3f} deg from the first to the last two periods of its window")
    return carrier

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def decibels(name, numerator, denominator):
    if not (numerator > 0 and denominator > 0 and np.isfinite(numerator) and np.isfinite(denominator)):
        raise MeasureError(f"{name} has no finite value (ratio {numerator:g} to {denominator:g})")
    return float(20 * np.log10(numerator / denominator))


def dbm(name, carrier):
    return decibels(name, abs(carrier), np.sqrt(2 * LOAD_OHM * 1e-3))


def quadrant_figures(carriers):
    turns = np.array([1, 1j, -1, -1j])
    carriers = np.asarray(carriers)
    centre = np.mean(carriers / turns)
    error = np.max(np.abs(carriers - centre * turns))
    return {
        "pout_dbm":      min(dbm("pout_dbm", carrier) for carrier in carriers),
        "quad_error_db": decibels("quad_error_db", error, abs(centre)),
    }


def supply_figures(wave, segment, carrier):
    time = wave.time
    core = average(time, wave["vdd_src"] * wave["i_vdd"], segment.start, segment.stop)
    drain = average(time, wave["vpa_src"] * wave["i_vpa"], segment.start, segment.stop)
    if not drain > 0:
        raise MeasureError(f"drain supply delivers {drain * 1e3:g} mW at {describe(segment.key)}, "
                           f"so drain efficiency is undefined")
    output = abs(carrier) ** 2 / (2 * LOAD_OHM)
    return {
        "supply_mw":     float((core + drain) * 1e3),
        "drain_eff_pct": float(100 * output / drain),
    }


def mode_figures(full, low, zero):
    return {
        "low_drop_db":   decibels("low_drop_db", abs(full), abs(low)),
        "leakage_dbc":   decibels("leakage_dbc", abs(zero), abs(full)),
        "pout_full_dbm": dbm("pout_full_dbm", full),
        "pout_low_dbm":  dbm("pout_low_dbm", low),
    }


def axis_figures(i_positive, q_positive):
    """I/Q balance from the two positive axis codes, whose (0,0) leak is below -75 dBc."""
    if i_positive == 0:
        raise MeasureError("the I axis has no carrier, so I/Q balance is undefined")
    ratio = q_positive / (1j * i_positive)
    phase = float(np.degrees(np.angle(ratio)))
    if phase <= -180:
        phase += 360
    return {
        "irr_db":              decibels("irr_db", abs(1 + ratio), abs(1 - ratio)),
        "gain_imbalance_db":   decibels("gain_imbalance_db", abs(ratio), 1),
        "phase_imbalance_deg": phase,
    }


def superposition_figures(i_positive, q_positive, both):
    figures = axis_figures(i_positive, q_positive)
    figures["superposition_db"] = decibels("superposition_db", abs(i_positive + q_positive), abs(both))
    return figures


def measure(bench, wave):
    if bench not in BENCHES:
        raise MeasureError(f"unknown bench '{bench}' (known: {', '.join(BENCHES)})")
    wave.require(COMMON_COLUMNS + (SUPPLY_COLUMNS if bench == "tx_quadrants" else []))

    # last segment of each code
    segments = {segment.key: segment for segment in find_segments(wave, holds=bench_holds(bench))}
    codes = bench_codes(bench)
    for key in codes:
        if key not in segments:
            raise MeasureError(f"{wave.path}: bench {bench} has no segment at code {describe(key)}")

    # Near-zero carriers are judged against full scale where the bench holds it.
    full_scale = settled_phasor(wave, segments[FULL_SCALE]) if FULL_SCALE in codes else None
    carriers = [full_scale if key == FULL_SCALE else settled_phasor(wave, segments[key], full_scale)
                for key in codes]

    if bench == "tx_quadrants":
        figures = quadrant_figures(carriers)
        figures.update(supply_figures(wave, segments[FULL_SCALE], full_scale))
    elif bench == "tx_modes":
        figures = mode_figures(*carriers)
    elif bench == "tx_axes":
        figures = axis_figures(*carriers)
    else:
        figures = superposition_figures(*carriers)
    figures.update(cascode_figures(bench, wave, segments))

    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} has no finite value")
    return figures

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def measure_command(arguments):
    if len(arguments) not in (1, 2):
        raise MeasureError(f"expected a bench and an optional waveform path\n{USAGE}")
    if len(arguments) == 2:
        path = arguments[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "wave.txt")
    else:
        raise MeasureError("SIGNOFF_DIR is not set and no waveform path was given")
    bench = arguments[0]
    if bench not in BENCHES:
        raise MeasureError(f"unknown bench '{bench}' (known: {', '.join(BENCHES)})\n{USAGE}")
    return measure(bench, read_wave(path))


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    return run_command(lambda: measure_command(arguments), arguments, USAGE)


if __name__ == "__main__":
    sys.exit(main())
