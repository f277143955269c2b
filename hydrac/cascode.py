# ============================================================================
# cascode.py  Cascode margin and gate ripple of the transmitter
# ============================================================================

import numpy as np

from hydrac.segments import describe
from hydrac.wave import MeasureError

# ----------------------------------------------------------------------------
# Columns and windows
# ----------------------------------------------------------------------------

# tx_run writes these for the last cell of the I array, at the far end of its
# pulse, vcasc and vbias lines (xtop.xarr_i.xc62), for vcasc and vbias_i at
# the bias, and for the core ground (core_vss), all against the deck's ground.
COLUMNS = ["vcasc", "casc_gate", "casc_drain", "casc_source", "casc_vdsat", "casc_id", "vbias", "vbias_far",
           "core_vss"]

# Code whose settling window each bench reads
MARGIN_CODE = {"tx_quadrants": (63, 63, True)}
RIPPLE_CODE = {"tx_quadrants": (63, 63, True), "tx_axes": (63, 0, True)}

# The margin is read while the cascode carries at least this share of its
# peak current in the window. Outside its pulse the cascode is off, and its
# Vdsat is a subthreshold figure that says nothing about its output resistance.
CONDUCTING = 0.5

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def window(wave, segment):
    time = wave.time
    inside = (time >= segment.start) & (time <= segment.stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{wave.path}: fewer than two time points in the window of {describe(segment.key)}")
    return inside


def margin_figures(wave, segment):
    """Lowest Vds - Vdsat of the cascode while it conducts, and the drain trough, over a segment's window."""
    inside = window(wave, segment)
    drain = wave["casc_drain"][inside]
    headroom = drain - wave["casc_source"][inside] - wave["casc_vdsat"][inside]
    current = wave["casc_id"][inside]

    peak = current.max()
    if not peak > 0:
        raise MeasureError(f"{wave.path}: the cascode carries no drain current in the window of "
                           f"{describe(segment.key)} (peak {peak:g} A)")
    conducting = current >= CONDUCTING * peak
    return {
        "casc_margin_v":        float(headroom[conducting].min()),
        "casc_trough_v":        float(drain.min()),
        "casc_trough_margin_v": float(headroom[np.argmin(drain)]),
    }


def ripple_figures(wave, segment):
    """Peak-to-peak in mV: vcasc against the deck's ground, the bias lines against vss, and vss itself.

    The tails' gates and the cascodes' gates act against the core ground,
    which moves on its bond wires, so the lines are also given against it.
    """
    inside = window(wave, segment)
    ground = wave["core_vss"][inside]

    def peak_to_peak(name, reference=0.0):
        return float(1e3 * np.ptp(wave[name][inside] - reference))

    return {
        "vcasc_ripple_mv":          peak_to_peak("vcasc"),
        "casc_gate_ripple_mv":      peak_to_peak("casc_gate"),
        "vcasc_core_ripple_mv":     peak_to_peak("vcasc", ground),
        "casc_gate_core_ripple_mv": peak_to_peak("casc_gate", ground),
        "vbias_ripple_mv":          peak_to_peak("vbias", ground),
        "vbias_far_ripple_mv":      peak_to_peak("vbias_far", ground),
        "vss_bounce_mv":            peak_to_peak("core_vss"),
    }


def cascode_figures(bench, wave, segments):
    """Cascode figures of a bench, from segments keyed by code.

    Waveforms written before tx_run saved the cascode hold none of its
    columns and give no figure, so the rows on these figures read as not
    measured. A waveform with only some of the columns is refused.
    """
    if bench not in RIPPLE_CODE:
        return {}
    present = [name for name in COLUMNS if name in wave.column]
    if not present:
        return {}
    wave.require(COLUMNS)

    figures = {}
    if bench in MARGIN_CODE:
        figures.update(margin_figures(wave, needed(wave, segments, MARGIN_CODE[bench])))
    figures.update(ripple_figures(wave, needed(wave, segments, RIPPLE_CODE[bench])))
    return figures


def needed(wave, segments, key):
    if key not in segments:
        raise MeasureError(f"{wave.path}: no segment at code {describe(key)} for the cascode figures")
    return segments[key]
