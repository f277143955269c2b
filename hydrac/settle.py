# ============================================================================
# settle.py  Carrier settling after every code step of a bench
# ============================================================================

import sys

import numpy as np

from hydrac.rf import SMALL_DB, phasor
from hydrac.segments import CODE_COLUMNS, describe, find_segments, nanoseconds
from hydrac.wave import MeasureError, read_wave, run_command, wave_argument

# ----------------------------------------------------------------------------
# Benches, steps and windows
# ----------------------------------------------------------------------------

HOLD = 16

STEPS = {
    "tx_settle_quadrants": [
        ("turn_on",     (63, 63, True)),
        ("sign_i",      (-63, 63, True)),
        ("sign_q",      (-63, -63, True)),
        ("sign_i_back", (63, -63, True)),
    ],
    "tx_settle_modes": [
        ("turn_on",   (63, 63, True)),
        ("range_low", (63, 63, False)),
        ("turn_off",  (0, 0, True)),
    ],
    "tx_settle_axes": [
        ("turn_on_i", (63, 0, True)),
        ("swap_to_q", (0, 63, True)),
        ("add_i",     (63, 63, True)),
    ],
}

# first and last period of each window, counted from 1 at the capture edge
REFERENCE = (13, 16)
WINDOWS = {
    "w12": (9, 12),
    "w8":  (5, 8),
}

COLUMNS = ["time", "rf", "vdd_src", "clk_code", "rst_n"] + CODE_COLUMNS

USAGE = "usage: python3 -m hydrac.settle BENCH [WAVE]"

# table columns
HEADINGS = {"db": "dB",      "deg": "deg",     "pct": "%"}
FORMATS  = {"db": "+10.4f",  "deg": "+10.3f",  "pct": "10.4f"}

# ----------------------------------------------------------------------------
# Carrier per period
# ----------------------------------------------------------------------------

def carrier(wave, segment, first, last):
    start = segment.capture + (first - 1) * segment.period
    stop = segment.capture + last * segment.period
    return phasor(wave.time, wave["rf"], start, stop, segment.period)


def deviation(name, value, reference):
    if not (abs(value) > 0 and abs(reference) > 0 and np.isfinite(value) and np.isfinite(reference)):
        raise MeasureError(f"{name} has no carrier to compare ({abs(value):g} against {abs(reference):g})")
    ratio = value / reference
    return {"db": float(20 * np.log10(abs(ratio))), "deg": float(np.degrees(np.angle(ratio)))}


def compare(name, value, reference, scale, near_zero):
    if near_zero:
        return {"pct": float(100 * abs(value - reference) / abs(scale))}
    return deviation(name, value, reference)


def step_segments(bench, wave):
    segments = find_segments(wave, hold=HOLD)
    found = [segment.key for segment in segments]
    expected = [key for _, key in STEPS[bench]]
    if found != expected:
        listed = ", ".join(describe(key) for key in found) or "none"
        raise MeasureError(f"{wave.path}: bench {bench} expected the segments "
                           f"{', '.join(describe(key) for key in expected)} in that order after reset, "
                           f"found {listed}")
    return [(name, segment) for (name, _), segment in zip(STEPS[bench], segments)]


def measure(bench, wave):
    if bench not in STEPS:
        raise MeasureError(f"unknown bench '{bench}' (known: {', '.join(STEPS)})")
    wave.require(COLUMNS)
    steps = step_segments(bench, wave)

    # settled carrier of the first segment
    first_name, first_segment = steps[0]
    scale = carrier(wave, first_segment, *REFERENCE)
    if not (abs(scale) > 0 and np.isfinite(scale)):
        raise MeasureError(f"{first_name} has no carrier in periods {REFERENCE[0]} to {REFERENCE[1]}")

    figures, tables = {}, []
    for name, segment in steps:
        reference = carrier(wave, segment, *REFERENCE)

        # A carrier 20 dB below the first one has a phase of noise, so its
        # distance is taken in percent of the first carrier instead.
        near_zero = abs(reference) < abs(scale) * 10 ** (-SMALL_DB / 20)

        rows = [compare(f"{name} period {period}", carrier(wave, segment, period, period),
                        reference, scale, near_zero)
                for period in range(1, HOLD + 1)]
        tables.append((name, segment, rows))
        for window, (first, last) in WINDOWS.items():
            values = compare(f"{name} window {window}", carrier(wave, segment, first, last),
                             reference, scale, near_zero)
            for unit, value in values.items():
                figures[f"{name}_{window}_{unit}"] = value

    # worst magnitude across steps
    for window in WINDOWS:
        for unit in ("db", "deg", "pct"):
            names = [f"{name}_{window}_{unit}" for name, _ in steps]
            values = [abs(figures[name]) for name in names if name in figures]
            if values:
                figures[f"worst_{window}_{unit}"] = max(values)

    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} has no finite value")
    return figures, tables

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def print_tables(tables):
    """Per-period carrier against the reference periods, in lines that hold no figure."""
    first_name = tables[0][0]
    for name, segment, rows in tables:
        against = f"periods {REFERENCE[0]} to {REFERENCE[1]}"
        if "pct" in rows[0]:
            against += f", in percent of the {first_name} carrier"
        print(f"{name}: {describe(segment.key)}, captured at {nanoseconds(segment.capture)}, "
              f"carrier per period against {against}")
        print("  period" + "".join(f"{HEADINGS[unit]:>10s}" for unit in rows[0]))
        for period, row in enumerate(rows, start=1):
            print(f"  {period:6d}" + "".join(format(value, FORMATS[unit]) for unit, value in row.items()))


def settle_command(arguments):
    if not arguments:
        raise MeasureError(f"expected a bench and an optional waveform path\n{USAGE}")
    bench = arguments[0]
    if bench not in STEPS:
        raise MeasureError(f"unknown bench '{bench}' (known: {', '.join(STEPS)})\n{USAGE}")
    path = wave_argument(arguments[1:], "wave.txt", USAGE)
    figures, tables = measure(bench, read_wave(path))
    print_tables(tables)
    return figures


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    return run_command(lambda: settle_command(arguments), arguments, USAGE)


if __name__ == "__main__":
    sys.exit(main())
