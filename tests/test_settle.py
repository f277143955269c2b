# ============================================================================
# test_settle.py  Settling figures against known exponential carriers
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

from command_line import FIGURE, assert_refused, garble, run_module

from rf_waves import COLUMNS, PERIOD, as_wave, write_wave
from settle_waves import STEP_CODES, Settling, settle_wave
from hydrac.settle import measure
from hydrac.wave import MeasureError, read_wave

# Turn-on starts 0.9 dB high and the step 0.4 dB low, each 3 deg ahead and
# with its own time constant, so a swapped step or window reads another number.
TURN_ON = Settling(0.12, 30.0, 6.0)
STEP90  = Settling(-0.07, -50.0, 4.0)

WINDOWS = {"w12": (9, 12), "w8": (5, 8)}

# The modulated carrier's image leaks about 1 / (2 w tau) into each window,
# and a single period twice that.
RELATIVE = 0.04


def run_settle(*arguments, directory=None):
    return run_module("hydrac.settle", *arguments, directory=directory)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {match.group(1): float(match.group(2))
            for match in map(FIGURE.match, result.stdout.splitlines()) if match}


@pytest.fixture(scope="module")
def settling_file(tmp_path_factory):
    folder = tmp_path_factory.mktemp("settle")
    return write_wave(folder / "wave.txt", settle_wave([TURN_ON, STEP90]))

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("step, settling", [("turn_on", TURN_ON), ("step90", STEP90)])
@pytest.mark.parametrize("window", sorted(WINDOWS))
def test_window_deviation_matches_the_exponential(settling_file, step, settling, window):
    figures, _ = measure(read_wave(settling_file))
    db, deg = settling.deviation(WINDOWS[window])
    assert figures[f"{step}_{window}_db"] == pytest.approx(db, rel=RELATIVE)
    assert figures[f"{step}_{window}_deg"] == pytest.approx(deg, rel=RELATIVE)


def test_windows_are_told_apart(settling_file):
    figures, _ = measure(read_wave(settling_file))
    late, early = TURN_ON.deviation(WINDOWS["w12"])[0], TURN_ON.deviation(WINDOWS["w8"])[0]
    assert early / late > 1.8
    assert figures["turn_on_w8_db"] / figures["turn_on_w12_db"] == pytest.approx(early / late, rel=RELATIVE)


def test_worst_is_the_larger_magnitude(settling_file):
    figures, _ = measure(read_wave(settling_file))
    for window in WINDOWS:
        for unit in ("db", "deg"):
            steps = [abs(figures[f"{step}_{window}_{unit}"]) for step in ("turn_on", "step90")]
            assert figures[f"worst_{window}_{unit}"] == max(steps)


def test_table_runs_from_period_1_to_24(settling_file):
    _, tables = measure(read_wave(settling_file))
    assert [name for name, _, _ in tables] == ["turn_on", "step90"]
    for name, segment, rows in tables:
        assert len(rows) == 24
        settling = TURN_ON if name == "turn_on" else STEP90
        db, deg = settling.deviation((10, 10))
        assert rows[9][0] == pytest.approx(db, rel=2 * RELATIVE)
        assert rows[9][1] == pytest.approx(deg, rel=2 * RELATIVE)
        assert abs(np.mean([row[0] for row in rows[20:]])) < 0.01


def test_settled_carrier_reads_zero():
    flat = Settling(0.0, 0.0, 1.0)
    figures, _ = measure(as_wave(settle_wave([flat, flat])))
    assert all(abs(value) < 0.005 for value in figures.values())

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_cli_prints_figures_and_table(settling_file):
    result = run_settle(directory=settling_file.parent)
    figures = figures_of(result)
    expected = {f"{step}_{window}_{unit}" for step in ("turn_on", "step90", "worst")
                for window in WINDOWS for unit in ("db", "deg")}
    assert set(figures) == expected
    assert all(np.isfinite(value) for value in figures.values())
    rows = [line for line in result.stdout.splitlines() if line.split()[:1] and line.split()[0].isdigit()]
    assert len(rows) == 48


def test_cli_takes_an_explicit_path(settling_file, tmp_path):
    result = run_settle(settling_file, directory=tmp_path)
    figures = figures_of(result)
    assert figures["turn_on_w12_db"] == pytest.approx(TURN_ON.deviation(WINDOWS["w12"])[0], rel=RELATIVE)

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_truncated_waveform_is_refused(tmp_path):
    data = settle_wave([TURN_ON, STEP90])
    cut = data["time"] < data["time"][-1] - 6 * PERIOD
    write_wave(tmp_path / "wave.txt", {name: value[cut] for name, value in data.items()})
    assert_refused(run_settle(directory=tmp_path), "truncated waveform")


def test_garbled_waveform_is_refused(settling_file, tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(settling_file.read_text())
    garble(path, 500)
    assert_refused(run_settle(directory=tmp_path), "is not a number")


def test_missing_column_is_refused(tmp_path):
    names = [name for name in COLUMNS if name != "rf"]
    write_wave(tmp_path / "wave.txt", settle_wave([TURN_ON, STEP90]), names)
    assert_refused(run_settle(directory=tmp_path), "rf")


def test_missing_step_is_refused(tmp_path):
    write_wave(tmp_path / "wave.txt", settle_wave([TURN_ON], codes=STEP_CODES[:1]))
    assert_refused(run_settle(directory=tmp_path), "expected the segments")


def test_wrong_order_is_refused():
    wave = as_wave(settle_wave([TURN_ON, STEP90], codes=STEP_CODES[::-1]))
    with pytest.raises(MeasureError, match="in that order"):
        measure(wave)


def test_no_path_and_no_folder_is_refused():
    assert_refused(run_settle(), "SIGNOFF_DIR is not set")

