# ============================================================================
# harmonics.py  Carrier harmonics of the full-code segment
# ============================================================================

import sys

import numpy as np

from hydrac.rf import COMMON_COLUMNS, FULL_SCALE, bench_holds, dbm, decibels, line_phasor, settled_phasor
from hydrac.segments import PERIOD, describe, find_segments
from hydrac.wave import MeasureError, wave_argument, read_wave, run_command

ORDERS = range(2, 6)

USAGE = "usage: python3 -m hydrac.harmonics [WAVE]"


def harmonic_phasor(time, value, start, stop, order, period=PERIOD):
    """Phasor of harmonic order, 2/T_w times the integral of x(t) exp(-j order w t).

    The integral is exact for the piecewise-linear waveform between the
    simulator's own steps. Trapezoids on the product would leak the carrier
    into the upper harmonics where the steps are uneven.
    """
    return line_phasor(time, value, start, stop, order * 2 * np.pi / period)


def harmonic_figures(wave):
    wave.require(COMMON_COLUMNS)

    # last segment at full code of a tx_quadrants run, as the carrier figures take it
    segments = {segment.key: segment for segment in find_segments(wave, holds=bench_holds("tx_quadrants"))}
    if FULL_SCALE not in segments:
        raise MeasureError(f"{wave.path}: no segment at code {describe(FULL_SCALE)}")
    segment = segments[FULL_SCALE]

    carrier = settled_phasor(wave, segment)
    figures = {"carrier_dbm": dbm("carrier_dbm", carrier)}
    for order in ORDERS:
        level = harmonic_phasor(wave.time, wave["rf"], segment.start, segment.stop, order, segment.period)
        figures[f"h{order}_dbm"] = dbm(f"h{order}_dbm", level)
        figures[f"h{order}_dbc"] = decibels(f"h{order}_dbc", abs(level), abs(carrier))
    return figures

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def harmonics_command(arguments):
    path = wave_argument(arguments, "wave.txt", USAGE)
    return harmonic_figures(read_wave(path))


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    return run_command(lambda: harmonics_command(arguments), arguments, USAGE)


if __name__ == "__main__":
    sys.exit(main())
