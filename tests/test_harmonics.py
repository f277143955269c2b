# ============================================================================
# test_harmonics.py  Harmonic levels of the full-code segment
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

from command_line import assert_refused, garble, printed_figures, run_module

import rf_waves
from rf_waves import AXIS_CODES, QUADRANT_CODES, bench_wave, write_wave
from hydrac.harmonics import harmonic_figures, harmonic_phasor
from hydrac.wave import MeasureError, read_wave

PERIOD = rf_waves.PERIOD
OMEGA  = rf_waves.OMEGA

LEVELS_DBC = {2: -45.0, 3: -18.0, 4: -52.0, 5: -28.0}
FIGURES    = {"carrier_dbm"} | {f"h{order}_{unit}" for order in LEVELS_DBC for unit in ("dbm", "dbc")}


def with_harmonics(phases):
    """Ideal carrier of each code with harmonics at LEVELS_DBC below it."""

    def rf(time, code, capture):
        carrier = rf_waves.ideal(code)
        value = np.real(carrier * np.exp(1j * OMEGA * time))
        for order, level in LEVELS_DBC.items():
            value = value + abs(carrier) * 10 ** (level / 20) * np.cos(order * OMEGA * time + phases[order])
        return value
    return rf


def harmonic_wave(seed):
    rng = np.random.default_rng(seed)
    phases = {order: rng.uniform(-math.pi, math.pi) for order in LEVELS_DBC}
    return bench_wave(QUADRANT_CODES, with_harmonics(phases), points=200, seed=seed)


def carrier_dbm():
    return 10 * math.log10(abs(rf_waves.ideal((63, 63, True))) ** 2 / 100 / 1e-3)

# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("seed", [1, 2, 3])
def test_known_harmonics_read_back(seed):
    figures = harmonic_figures(rf_waves.as_wave(harmonic_wave(seed)))
    assert figures["carrier_dbm"] == pytest.approx(carrier_dbm(), abs=0.1)
    for order, level in LEVELS_DBC.items():
        assert figures[f"h{order}_dbc"] == pytest.approx(level, abs=0.1)
        assert figures[f"h{order}_dbm"] == pytest.approx(carrier_dbm() + level, abs=0.1)


def test_square_wave_with_jumps():
    # Each half period ends where the next begins, so every edge is a
    # repeated time point, which the integral must take as a jump.
    halves = range(12)
    time = np.concatenate([np.linspace(half, half + 1, 50) * PERIOD / 2 for half in halves])
    value = np.concatenate([np.full(50, 1.0 if half % 2 == 0 else -1.0) for half in halves])

    for order in range(1, 6):
        level = abs(harmonic_phasor(time, value, 0.25 * PERIOD, 4.25 * PERIOD, order))
        expected = 4 / (math.pi * order) if order % 2 else 0.0
        assert level == pytest.approx(expected, abs=1e-9)

# ----------------------------------------------------------------------------
# Command line and refusals
# ----------------------------------------------------------------------------

def test_cli_prints_the_figures(tmp_path):
    path = write_wave(tmp_path / "wave.txt", harmonic_wave(4))
    figures = printed_figures(run_module("hydrac.harmonics", path))
    assert set(figures) == FIGURES
    assert figures["h3_dbc"] == pytest.approx(LEVELS_DBC[3], abs=0.1)


def truncate(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-300]) + "\n")


@pytest.mark.parametrize("damage, message", [
    (truncate,                          "truncated waveform"),
    (lambda path: garble(path, 40),     "line 41 holds"),
])
def test_broken_waveform_is_refused(tmp_path, damage, message):
    path = write_wave(tmp_path / "wave.txt", harmonic_wave(5))
    damage(path)
    with pytest.raises(MeasureError, match=message):
        harmonic_figures(read_wave(path))
    assert_refused(run_module("hydrac.harmonics", path), message)


def test_without_full_scale_segment_is_refused(tmp_path):
    path = write_wave(tmp_path / "wave.txt", bench_wave(AXIS_CODES, holds=[12, 12]))
    with pytest.raises(MeasureError, match="no segment at code"):
        harmonic_figures(read_wave(path))
