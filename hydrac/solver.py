# ============================================================================
# solver.py  Transmitter bench against a converged solver reference
# ============================================================================

import sys

import numpy as np

from hydrac import rf
from hydrac.segments import describe, find_segments
from hydrac.wave import MeasureError, read_wave, run_command

# ----------------------------------------------------------------------------
# Acceptance rule
# ----------------------------------------------------------------------------

# Ratio figures such as irr_db move far more than the phasors behind them,
# so a setting is judged on the segment phasors normalised to the deck's
# first segment, and on the output power. The ratio figures are recorded.
PHASOR_DB  = 0.05
PHASOR_DEG = 0.3
POWER_DB   = 0.1

USAGE = "usage: python3 -m hydrac.solver BENCH REFERENCE_WAVE WAVE"


def bench_carriers(bench, wave):
    if bench not in rf.BENCHES:
        raise MeasureError(f"unknown bench '{bench}' (known: {', '.join(rf.BENCHES)})")
    segments = {segment.key: segment for segment in find_segments(wave, holds=rf.bench_holds(bench))}
    carriers = []
    for key in rf.bench_codes(bench):
        if key not in segments:
            raise MeasureError(f"{wave.path}: bench {bench} has no segment at code {describe(key)}")
        carriers.append(rf.settled_phasor(wave, segments[key]))
    return carriers


def normalised_moves(reference, carriers):
    """dB and degrees by which each segment phasor over the first moved against the reference."""
    if len(reference) != len(carriers) or len(carriers) < 2:
        raise MeasureError("the two runs must hold the same segments, at least two")
    if reference[0] == 0 or carriers[0] == 0:
        raise MeasureError("the first segment has no carrier, so nothing can be normalised to it")
    moves = []
    for ours, theirs in zip(carriers[1:], reference[1:]):
        if theirs == 0:
            raise MeasureError("a reference segment has no carrier")
        change = (ours / carriers[0]) / (theirs / reference[0])
        moves.append((float(20 * np.log10(abs(change))), float(np.degrees(np.angle(change)))))
    return moves


def compare(bench, reference_wave, wave):
    reference = bench_carriers(bench, reference_wave)
    carriers = bench_carriers(bench, wave)
    moves = normalised_moves(reference, carriers)

    figures = {
        "phasor_move_db":  max(abs(move_db) for move_db, _ in moves),
        "phasor_move_deg": max(abs(move_deg) for _, move_deg in moves),
        "first_move_db":   rf.decibels("first segment move", abs(carriers[0]), abs(reference[0])),
    }
    ours, theirs = rf.measure(bench, wave), rf.measure(bench, reference_wave)
    for name in sorted(set(ours) & set(theirs)):
        figures[f"{name}_move"] = ours[name] - theirs[name]

    passed = (figures["phasor_move_db"] <= PHASOR_DB and figures["phasor_move_deg"] <= PHASOR_DEG
              and abs(figures.get("pout_dbm_move", 0.0)) <= POWER_DB)
    figures["within_rule"] = 1.0 if passed else 0.0
    return figures


def measure_command(arguments):
    if len(arguments) != 3:
        raise MeasureError(f"expected a bench and two waveforms\n{USAGE}")
    bench, reference_path, path = arguments
    return compare(bench, read_wave(reference_path), read_wave(path))


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    return run_command(lambda: measure_command(arguments), arguments, USAGE)


if __name__ == "__main__":
    sys.exit(main())
