# ============================================================================
# test_array_codes.py  Array code currents, linearity and refusals
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

from command_line import assert_refused, garble, printed_figures, run_module

from array_codes_waves import (CODES, T_STEP, UNIT, odd_cell_currents, row_slip_cells, staircase,
                               unit_currents, write_wave)
from hydrac.array_codes import code_currents, linearity, main, measure
from hydrac.wave import MeasureError

NAMES  = ["array_inl_lsb", "array_dnl_lsb", "array_lsb_ua", "array_full_ua"]


def run_array_codes(*arguments, directory=None):
    return run_module("hydrac.array_codes", *arguments, directory=directory)


def wave_file(tmp_path, currents, name="array_codes.txt", **options):
    return write_wave(tmp_path / name, staircase(currents, **options))

# ----------------------------------------------------------------------------
# Straight staircase
# ----------------------------------------------------------------------------

def test_straight_staircase(tmp_path):
    figures = measure(wave_file(tmp_path, unit_currents()))
    assert figures["array_inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["array_dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["array_lsb_ua"] == pytest.approx(200.0, rel=1e-6)
    assert figures["array_full_ua"] == pytest.approx(63 * 200.0, rel=1e-6)


def test_code_currents_are_returned_per_code(tmp_path):
    expected = unit_currents()
    currents = code_currents(wave_file(tmp_path, expected))
    assert currents.shape == (CODES,)
    assert currents == pytest.approx(expected, rel=1e-7, abs=1e-12)


def test_step_time_is_read_from_the_waveform(tmp_path):
    reference = measure(wave_file(tmp_path, odd_cell_currents(20, 0.3)))
    shorter = measure(wave_file(tmp_path, odd_cell_currents(20, 0.3), "short.txt", t_step=T_STEP / 7))
    assert shorter == pytest.approx(reference, rel=1e-6)

# ----------------------------------------------------------------------------
# Known errors
# ----------------------------------------------------------------------------

def test_row_slip_reads_seven_lsb(tmp_path):
    figures = measure(wave_file(tmp_path, unit_currents(row_slip_cells())))
    assert figures["array_inl_lsb"] == pytest.approx(7, abs=1e-6)
    assert figures["array_dnl_lsb"] == pytest.approx(7, abs=1e-6)
    assert figures["array_lsb_ua"] == pytest.approx(200.0, rel=1e-6)


@pytest.mark.parametrize("cell", [4, 50])
@pytest.mark.parametrize("error", [0.5, -0.5])
def test_single_cell_error(tmp_path, cell, error):
    # The end point moves with the odd cell, so the line's LSB is (63 + error)/63 units
    # and the worst code sits on one side of the cell or the other.
    top = CODES - 1
    lsb = (top + error) / top
    inl = abs(error) * max(1 - (cell + 1) / top, cell / top) / lsb
    dnl = max(abs((1 + error) / lsb - 1), abs(1 / lsb - 1))

    figures = measure(wave_file(tmp_path, odd_cell_currents(cell, error)))
    assert figures["array_inl_lsb"] == pytest.approx(inl, abs=1e-6)
    assert figures["array_dnl_lsb"] == pytest.approx(dnl, abs=1e-6)
    assert figures["array_lsb_ua"] == pytest.approx(200.0 * lsb, rel=1e-6)


def test_worst_is_picked_over_both_signs():
    # A small high bow at code 10 and a larger low one at code 40
    cells = np.arange(CODES, dtype=float)
    cells[10] += 0.2
    cells[40] -= 0.6
    figures = linearity(unit_currents(cells))
    assert figures["array_inl_lsb"] == pytest.approx(0.6, abs=1e-9)
    assert figures["array_dnl_lsb"] == pytest.approx(0.6, abs=1e-9)

    cells[10] += 1.0
    figures = linearity(unit_currents(cells))
    assert figures["array_inl_lsb"] == pytest.approx(1.2, abs=1e-9)
    assert figures["array_dnl_lsb"] == pytest.approx(1.2, abs=1e-9)


def test_double_current_keeps_inl_and_doubles_lsb(tmp_path):
    single = measure(wave_file(tmp_path, odd_cell_currents(30, 0.5)))
    double = measure(wave_file(tmp_path, odd_cell_currents(30, 0.5, unit=2 * UNIT), "double.txt"))
    assert double["array_inl_lsb"] == pytest.approx(single["array_inl_lsb"], rel=1e-6)
    assert double["array_dnl_lsb"] == pytest.approx(single["array_dnl_lsb"], rel=1e-6)
    assert double["array_lsb_ua"] == pytest.approx(2 * single["array_lsb_ua"], rel=1e-6)

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_slow_step_is_refused(tmp_path):
    path = wave_file(tmp_path, unit_currents(), tails={37: (0.5 * UNIT, 50e-9)})
    with pytest.raises(MeasureError, match="code 37 is not settled"):
        measure(path)


def test_small_tail_is_accepted(tmp_path):
    figures = measure(wave_file(tmp_path, unit_currents(), tails={37: (0.02 * UNIT, 50e-9)}))
    assert figures["array_inl_lsb"] < 0.01

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_cli_prints_the_figures(tmp_path):
    wave_file(tmp_path, unit_currents(row_slip_cells()))
    result = run_array_codes(directory=tmp_path)
    figures = printed_figures(result)
    assert list(figures) == NAMES
    assert figures["array_inl_lsb"] == pytest.approx(7, abs=1e-3)


def test_cli_takes_an_explicit_path(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    path = wave_file(tmp_path, unit_currents(), "other.txt")
    assert main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2] == "array_lsb_ua = 200.0000"

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def garble_row(path):
    garble(path, 300)


def cut_last_step(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-6]) + "\n")


def cut_to_forty_steps(path):
    write_wave(path, staircase(unit_currents(), codes=40))


def drop_staircase(path):
    write_wave(path, staircase(unit_currents()), ["time", "i_out"])


def add_a_step(path):
    write_wave(path, staircase(np.append(unit_currents(), 64 * UNIT), codes=CODES + 1))


def flat_current(path):
    write_wave(path, staircase(np.full(CODES, 1e-3)))


BROKEN = {
    "missing":   (lambda path: path.unlink(),       "cannot read waveform"),
    "empty":     (lambda path: path.write_text(""), "empty waveform file"),
    "garbled":   (garble_row,                           "line 301 holds"),
    "truncated": (cut_last_step,                    "code 63 is held for"),
    "forty":     (cut_to_forty_steps,               "stops at code 39"),
    "column":    (drop_staircase,                   "missing column code"),
    "extra":     (add_a_step,                       "ends at 64"),
    "flat":      (flat_current,                     "is not above code 0"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_waveform_is_refused(tmp_path, case):
    path = wave_file(tmp_path, unit_currents())
    damage, message = BROKEN[case]
    damage(path)
    with pytest.raises(MeasureError, match=message):
        code_currents(path)
    assert_refused(run_array_codes(directory=tmp_path), message)
    assert_refused(run_array_codes(path), message)


def test_missing_signoff_dir_is_refused():
    assert_refused(run_array_codes(), "SIGNOFF_DIR is not set")


def test_two_paths_are_refused(tmp_path):
    assert_refused(run_array_codes(tmp_path / "a.txt", tmp_path / "b.txt"), "at most one waveform path")
