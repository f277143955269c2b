# ============================================================================
# model_waves.py  Synthetic array carrier waveforms and models for the tests
# ============================================================================

import numpy as np

from hydrac.model import CARRIER_CODES, CELLS, CODES, I_HOLDS, Q_HOLDS, Compression, path_model
from hydrac.segments import CARRIER_HZ, PERIOD

POINTS = 64
EDGE   = 100e-12
DELAY  = 150e-12
PHASE  = 0.4

# ----------------------------------------------------------------------------
# Array carrier waveforms
# ----------------------------------------------------------------------------

def carrier_wave(carriers, holds, drift=0.0):
    """Holds of the given lengths in carrier periods, each at its carrier phasor, and the hold staircase.

    drift is the relative rise of each carrier over its hold, which an
    unsettled hold shows.
    """
    carriers = np.asarray(carriers, dtype=complex)
    bounds = np.concatenate(([0], np.cumsum(holds))) * PERIOD
    time = np.arange(int(round(sum(holds) * POINTS)) + 1) * (PERIOD / POINTS)

    # the carrier follows each step a buffer delay later
    index = np.clip(np.searchsorted(bounds, time - DELAY, side="right") - 1, 0, len(holds) - 1)
    into = (time - DELAY - bounds[index]) / (bounds[index + 1] - bounds[index])
    phasor = carriers[index] * (1 + drift * np.clip(into, 0, 1))
    rf = np.real(phasor * np.exp(1j * (2 * np.pi * CARRIER_HZ * time + PHASE)))

    step = np.zeros_like(time)
    for start in bounds[1:-1]:
        step += np.clip((time - start) / EDGE, 0, 1)
    return np.column_stack([time, rf, step])


def i_wave(carriers, **options):
    return carrier_wave([carriers[code] for code in CARRIER_CODES], I_HOLDS, **options)


def q_wave(carriers, low, holds=Q_HOLDS, **options):
    return carrier_wave([carriers[code] for code in CARRIER_CODES] + [low], holds, **options)


def write_wave(path, data):
    with open(path, "w") as handle:
        handle.write("time rf step\n")
        for row in data:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path

# ----------------------------------------------------------------------------
# A known model
# ----------------------------------------------------------------------------

def bowed_table(bow_db=0.2, turn_deg=-0.75):
    """A complex table whose gain rises and whose phase turns with code, not as a line."""
    codes = np.arange(CODES)
    gain = bow_db * np.sin(np.pi * codes / (2 * CELLS)) ** 2
    phase = turn_deg * (1 - (codes / CELLS) ** 1.5)
    table = codes / CELLS * 10 ** ((gain - bow_db) / 20) * np.exp(1j * np.radians(phase))
    table[CELLS] = 1.0
    return table


def known_model(gain_db=(-0.3, -1.2), phase_deg=(1.5, 2.0), ratio=0.24, ratio_deg=0.8):
    """Transmitter truth: tables, axis phasors a little apart in gain and phase, compression and range ratio."""
    transfer_i = bowed_table()
    transfer_q = bowed_table(bow_db=0.3, turn_deg=-0.5)
    i_axis = 0.61 * np.exp(1j * 0.7)
    q_axis = 1j * i_axis * 1.015 * np.exp(1j * np.radians(1.2))
    model = path_model(transfer_i, transfer_q, i_axis, q_axis)
    knee = max(abs(i_axis), abs(q_axis))
    model["compression"] = Compression(knee, 10.0, gain_db, phase_deg)
    model["range_ratio"] = ratio
    model["range_phase_deg"] = ratio_deg
    return model
