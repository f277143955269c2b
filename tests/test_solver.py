# ============================================================================
# test_solver.py  Bench against its solver reference
# ============================================================================

import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import rf_waves
from rf_waves import AXIS_CODES, QUADRANT_CODES, as_wave, bench_wave, write_wave
from hydrac import solver
from hydrac.wave import MeasureError

TURNS = [cmath.exp(1j * math.pi * (0.25 + 0.5 * k)) for k in range(4)]


def quadrant_wave(gains_db=(0, 0, 0, 0), turns_deg=(0, 0, 0, 0)):
    carriers = {code: 10 ** (gain / 20) * cmath.exp(1j * math.radians(turn)) * base
                for code, gain, turn, base in zip(QUADRANT_CODES, gains_db, turns_deg, TURNS)}
    return as_wave(bench_wave(QUADRANT_CODES, rf_waves.sine(carriers)))


def axis_wave(q_gain_db=0.0, q_turn_deg=0.0, common_db=0.0):
    common = 10 ** (common_db / 20)
    carriers = {(63, 0, True): common * 1.0,
                (0, 63, True): common * 10 ** (q_gain_db / 20) * cmath.exp(1j * math.radians(90 + q_turn_deg))}
    return as_wave(bench_wave(AXIS_CODES, rf_waves.sine(carriers)))

# ----------------------------------------------------------------------------
# Normalised phasor moves
# ----------------------------------------------------------------------------

def test_identical_runs_are_within_the_rule():
    figures = solver.compare("tx_quadrants", quadrant_wave(), quadrant_wave())
    assert figures["phasor_move_db"] < 1e-6
    assert figures["phasor_move_deg"] < 1e-4
    assert figures["within_rule"] == 1.0


def test_common_gain_moves_power_but_no_phasor():
    figures = solver.compare("tx_quadrants", quadrant_wave(), quadrant_wave(gains_db=(0.2,) * 4))
    assert figures["phasor_move_db"] < 1e-6
    assert figures["pout_dbm_move"] == pytest.approx(0.2, abs=1e-3)
    assert figures["within_rule"] == 0.0


@pytest.mark.parametrize("segment", [1, 3])
def test_one_segment_gain_is_caught_wherever_it_is(segment):
    gains = [0.0] * 4
    gains[segment] = 0.08
    figures = solver.compare("tx_quadrants", quadrant_wave(), quadrant_wave(gains_db=gains))
    assert figures["phasor_move_db"] == pytest.approx(0.08, abs=1e-3)
    assert figures["within_rule"] == 0.0


def test_axis_turn_is_caught_in_either_direction():
    for turn in (0.4, -0.4):
        figures = solver.compare("tx_axes", axis_wave(), axis_wave(q_turn_deg=turn))
        assert figures["phasor_move_deg"] == pytest.approx(0.4, abs=2e-3)
        assert figures["within_rule"] == 0.0
        assert figures["phase_imbalance_deg_move"] == pytest.approx(turn, abs=2e-3)


def test_small_axis_moves_pass_and_record_the_image():
    figures = solver.compare("tx_axes", axis_wave(q_gain_db=0.1), axis_wave(q_gain_db=0.13, common_db=0.3))
    assert figures["phasor_move_db"] == pytest.approx(0.03, abs=1e-3)
    assert figures["first_move_db"] == pytest.approx(0.3, abs=1e-3)
    assert figures["within_rule"] == 1.0
    assert figures["irr_db_move"] < 0

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_runs_of_different_benches_are_refused():
    with pytest.raises(MeasureError):
        solver.compare("tx_quadrants", quadrant_wave(), axis_wave())


def test_unknown_bench_is_refused():
    with pytest.raises(MeasureError):
        solver.compare("tx_nothing", axis_wave(), axis_wave())


def test_command_line_needs_three_arguments(tmp_path, capsys):
    path = write_wave(tmp_path / "wave.txt", bench_wave(AXIS_CODES))
    assert solver.main(["tx_axes", str(path)]) == 1
    assert "Error:" in capsys.readouterr().err
    assert solver.main(["tx_axes", str(path), str(path)]) == 0
    assert "within_rule = 1.0000" in capsys.readouterr().out


def test_empty_waveform_is_refused(tmp_path, capsys):
    path = write_wave(tmp_path / "wave.txt", bench_wave(AXIS_CODES))
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    assert solver.main(["tx_axes", str(path), str(empty)]) == 1
    assert "Error:" in capsys.readouterr().err
