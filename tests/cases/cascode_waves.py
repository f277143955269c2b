# ============================================================================
# cascode_waves.py  Synthetic cascode columns for the cascode tests
# ============================================================================

import numpy as np

from hydrac.segments import Segment
from hydrac.wave import Wave

# ----------------------------------------------------------------------------
# Cell under a tuned drain
# ----------------------------------------------------------------------------

CARRIER_HZ = 433.92e6
PERIOD     = 1 / CARRIER_HZ
OMEGA      = 2 * np.pi * CARRIER_HZ

VDD_PA      = 1.62
SOURCE      = 0.40
VDSAT_ON    = 0.20
VDSAT_OFF   = 0.05
CELL_AMPS   = 200e-6
VCASC       = 1.45
VBIAS       = 0.62

# One segment whose window is its last four periods, starting at 10 periods.
CAPTURE = 2 * PERIOD
HOLD    = 12
SEGMENT = Segment(capture=CAPTURE, code_i=63, code_q=63, full=True, hold=HOLD)


def phase_degrees(time):
    return np.degrees(OMEGA * time) % 360.0


def conducting(time, first, last):
    """1 inside the pulse from first to last degrees of each period, else 0."""
    phase = phase_degrees(time)
    return ((phase >= first) & (phase < last)).astype(float)


def columns(swing=1.0, trough_degrees=0.0, pulse=(-45.0, 45.0), ripple_mv=0.0, gate_ripple_mv=None,
            bias_ripple_mv=0.0, far_bias_ripple_mv=None, bounce_mv=0.0, dips=(), points=400, time=None):
    """Cascode columns of one cell whose drain swings about VDD_PA with its trough at trough_degrees.

    pulse gives the conduction window in degrees (it may wrap through 0).
    dips is a list of (degrees, volts): a narrow dip of the drain at that
    phase, one period into the first and into the last half of SEGMENT's
    window respectively.
    """
    if time is None:
        stop = SEGMENT.stop + PERIOD
        time = np.linspace(0.0, stop, int(points * stop / PERIOD) + 1)
    drain = VDD_PA - swing * np.cos(OMEGA * time - np.radians(trough_degrees))

    first, last = pulse
    if first < 0:
        on = np.maximum(conducting(time, first % 360.0, 360.0), conducting(time, 0.0, last))
    else:
        on = conducting(time, first, last)

    middle = SEGMENT.start + 2 * PERIOD
    for index, (degrees, volts) in enumerate(dips):
        centre = (SEGMENT.start if index == 0 else middle) + (1.0 + degrees / 360.0) * PERIOD
        drain -= volts * np.exp(-0.5 * ((time - centre) / (0.01 * PERIOD)) ** 2)

    gate_ripple = ripple_mv if gate_ripple_mv is None else gate_ripple_mv
    far_bias_ripple = bias_ripple_mv if far_bias_ripple_mv is None else far_bias_ripple_mv
    ground = 0.5e-3 * bounce_mv * np.sin(2 * OMEGA * time)
    return {
        "time":        time,
        "vcasc":       VCASC + 0.5e-3 * ripple_mv * np.sin(2 * OMEGA * time),
        "casc_gate":   VCASC + 0.5e-3 * gate_ripple * np.sin(2 * OMEGA * time),
        "casc_drain":  drain,
        "casc_source": np.full_like(time, SOURCE),
        "casc_vdsat":  VDSAT_OFF + (VDSAT_ON - VDSAT_OFF) * on,
        "casc_id":     CELL_AMPS * on + 1e-9,
        "vbias":       ground + VBIAS + 0.5e-3 * bias_ripple_mv * np.sin(2 * OMEGA * time),
        "vbias_far":   ground + VBIAS + 0.5e-3 * far_bias_ripple * np.sin(2 * OMEGA * time),
        "core_vss":    ground,
    }


def as_wave(data, path="cascode_case.txt"):
    names = list(data)
    return Wave(path, names, np.column_stack([data[name] for name in names]))
