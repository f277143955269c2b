# ============================================================================
# test_rf_phasor.py  Phasor integration and figure arithmetic
# ============================================================================

import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import rf_waves
from hydrac.rf import (average, axis_figures, decibels, mode_figures, phasor, quadrant_figures,
                       superposition_figures)
from hydrac.wave import MeasureError

PERIOD = rf_waves.PERIOD
OMEGA  = rf_waves.OMEGA


def dbm_of(volts):
    return 10 * math.log10(volts ** 2 / 100 / 1e-3)


def analytic_irr(gain, phase_deg):
    cosine = math.cos(math.radians(phase_deg))
    return 10 * math.log10((1 + 2 * gain * cosine + gain ** 2) / (1 - 2 * gain * cosine + gain ** 2))

# ----------------------------------------------------------------------------
# Integration on a non-uniform grid
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("seed", [1, 2, 3])
def test_phasor_of_sine_on_uneven_grid(seed):
    rng = np.random.default_rng(seed)
    time = rf_waves.time_grid(40 * PERIOD, 100, seed)
    for _ in range(5):
        carrier = rng.uniform(0.01, 2.0) * cmath.exp(1j * rng.uniform(-math.pi, math.pi))
        value = np.real(carrier * np.exp(1j * OMEGA * time)) + 0.3
        start = rng.uniform(2, 30) * PERIOD
        measured = phasor(time, value, start, start + 4 * PERIOD)
        assert abs(20 * math.log10(abs(measured / carrier))) < 0.01
        assert abs(math.degrees(cmath.phase(measured / carrier))) < 0.05


def test_phasor_uses_absolute_time():
    time = rf_waves.time_grid(20 * PERIOD, 100, 4)
    cosine = np.cos(OMEGA * time)
    lead = -np.sin(OMEGA * time)
    start = 5.37 * PERIOD
    assert math.degrees(cmath.phase(phasor(time, cosine, start, start + 4 * PERIOD))) == pytest.approx(0, abs=0.05)
    assert math.degrees(cmath.phase(phasor(time, lead, start, start + 4 * PERIOD))) == pytest.approx(90, abs=0.05)


def test_average_is_time_weighted():
    dense = np.linspace(0, 1, 1001)
    sparse = np.linspace(1, 2, 11)[1:]
    time = np.concatenate((dense, sparse))
    value = np.where(time <= 1, 3.0, 1.0)
    assert average(time, value, 0.0, 2.0) == pytest.approx(2.0, abs=0.06)
    assert average(time, value, 1.5, 2.0) == pytest.approx(1.0)

# ----------------------------------------------------------------------------
# Image rejection and I/Q balance
# ----------------------------------------------------------------------------

def axis_carriers(gain, phase_deg, rotation=0.7, scale=0.8):
    turn = scale * cmath.exp(1j * rotation)
    image = 1j * gain * cmath.exp(1j * math.radians(phase_deg)) * turn
    return turn, image


@pytest.mark.parametrize("gain, phase_deg", [(1.05, 3.0), (1 / 1.05, -3.0), (1.0, 10.0), (0.9, 0.0)])
def test_axis_figures_known_imbalance(gain, phase_deg):
    figures = axis_figures(*axis_carriers(gain, phase_deg))
    assert figures["irr_db"] == pytest.approx(analytic_irr(gain, phase_deg), abs=0.01)
    assert figures["gain_imbalance_db"] == pytest.approx(20 * math.log10(gain), abs=1e-6)
    assert figures["phase_imbalance_deg"] == pytest.approx(phase_deg, abs=1e-6)


def test_superposition_of_known_compression():
    turn, image = axis_carriers(1.05, 3.0)
    figures = superposition_figures(turn, image, (turn + image) / 0.98)
    assert figures["superposition_db"] == pytest.approx(20 * math.log10(0.98), abs=1e-6)
    stretched = superposition_figures(turn, image, (turn + image) / 0.96)
    assert stretched["superposition_db"] == pytest.approx(2 * figures["superposition_db"], abs=0.01)


def test_axis_figures_catch_swapped_paths_and_sign():
    turn = cmath.exp(0.4j)
    swapped = axis_figures(1j * turn, 1.02 * turn)
    inverted = axis_figures(turn, -1.02j * turn)
    assert swapped["irr_db"] < -30
    assert inverted["irr_db"] < -30
    assert inverted["phase_imbalance_deg"] == pytest.approx(180)


def test_phase_imbalance_wraps_to_half_open_range():
    figures = axis_figures(1, -1.01j)
    assert figures["phase_imbalance_deg"] == 180.0

# ----------------------------------------------------------------------------
# Quadrant square, modes and refusals
# ----------------------------------------------------------------------------

def test_quadrant_square_fit():
    centre = 0.9 * cmath.exp(0.3j)
    turns = [1, 1j, -1, -1j]
    offset = 0.05 * cmath.exp(1.1j)
    carriers = [centre * turn for turn in turns]
    carriers[0] += offset

    # The fit takes a quarter of the offset into its centre.
    fitted = centre + offset / 4
    expected = 20 * math.log10(0.75 * abs(offset) / abs(fitted))
    assert quadrant_figures(carriers)["quad_error_db"] == pytest.approx(expected, abs=1e-9)

    mirrored = [np.conj(carrier) for carrier in carriers]
    assert quadrant_figures(mirrored)["quad_error_db"] > -20
    reversed_order = carriers[::-1]
    assert quadrant_figures(reversed_order)["quad_error_db"] > -20


@pytest.mark.parametrize("weakest", [0, 3])
def test_quadrant_power_is_the_lowest(weakest):
    amplitudes = [1.0, 0.97, 0.95, 0.99]
    amplitudes[weakest] = 0.8
    carriers = [amplitude * turn for amplitude, turn in zip(amplitudes, [1, 1j, -1, -1j])]
    assert quadrant_figures(carriers)["pout_dbm"] == pytest.approx(dbm_of(0.8), abs=1e-9)


def test_mode_figures_known_ratios():
    full = 0.9 * cmath.exp(0.2j)
    low = full * 10 ** (-12 / 20) * cmath.exp(0.1j)
    zero = full * 10 ** (-45 / 20) * cmath.exp(2.5j)
    figures = mode_figures(full, low, zero)
    assert figures["low_drop_db"] == pytest.approx(12.0, abs=1e-9)
    assert figures["leakage_dbc"] == pytest.approx(-45.0, abs=1e-9)
    assert figures["pout_full_dbm"] == pytest.approx(dbm_of(0.9), abs=1e-9)
    assert figures["pout_full_dbm"] - figures["pout_low_dbm"] == pytest.approx(12.0, abs=1e-9)


def test_one_volt_peak_is_ten_dbm():
    assert mode_figures(1.0, 0.5, 0.01)["pout_full_dbm"] == pytest.approx(10.0, abs=1e-9)
    assert mode_figures(1.0, 0.5, 0.01)["pout_low_dbm"] == pytest.approx(10.0 - 6.0206, abs=1e-4)


def test_zero_ratio_is_refused():
    with pytest.raises(MeasureError, match="leakage_dbc"):
        mode_figures(1.0, 0.5, 0.0)
    with pytest.raises(MeasureError):
        decibels("low_drop_db", 1.0, 0.0)
