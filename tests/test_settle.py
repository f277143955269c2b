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
from settle_waves import BENCH_CODES, Residue, Settling, settle_wave
from hydrac.settle import measure
from hydrac.wave import MeasureError, read_wave

# Every step starts off its carrier by its own size and phase and settles
# with its own time constant, so a swapped step or window reads another
# number.
SETTLING = {
    "tx_settle_quadrants": {
        "turn_on":     Settling(0.12, 30.0, 6.0),
        "sign_i":      Settling(-0.07, -50.0, 4.0),
        "sign_q":      Settling(0.09, 70.0, 5.0),
        "sign_i_back": Settling(-0.10, -20.0, 4.5),
    },
    "tx_settle_modes": {
        "turn_on":   Settling(0.12, 30.0, 6.0),
        "range_low": Settling(0.15, -35.0, 5.5),
        "turn_off":  Residue(0.30, 120.0, 3.5),
    },
    "tx_settle_axes": {
        "turn_on_i": Settling(0.11, 40.0, 5.0),
        "swap_to_q": Settling(-0.08, 60.0, 4.0),
        "add_i":     Settling(0.06, -25.0, 6.5),
    },
}
BENCHES = list(SETTLING)

# (0,0) leaks 54 dB below full code
LEAKAGE = {(0, 0, True): 0.002 * np.exp(1j * np.radians(40.0))}
NEAR_ZERO = {("tx_settle_modes", "turn_off")}

WINDOWS = {"w12": (9, 12), "w8": (5, 8)}

# The modulated carrier's image leaks about 1 / (2 w tau) into each window,
# and a single period twice that.
RELATIVE = 0.04

STEP_CASES = [(bench, step) for bench in BENCHES for step in SETTLING[bench] if (bench, step) not in NEAR_ZERO]


def bench_wave(bench, settling=None, codes=None):
    settling = settling or list(SETTLING[bench].values())
    return settle_wave(settling, codes or BENCH_CODES[bench], carriers=LEAKAGE)


def run_settle(*arguments, directory=None):
    return run_module("hydrac.settle", *arguments, directory=directory)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {match.group(1): float(match.group(2))
            for match in map(FIGURE.match, result.stdout.splitlines()) if match}


@pytest.fixture(scope="module")
def bench_files(tmp_path_factory):
    files = {}
    for bench in BENCHES:
        folder = tmp_path_factory.mktemp(bench)
        files[bench] = write_wave(folder / "wave.txt", bench_wave(bench))
    return files


@pytest.fixture(scope="module")
def bench_figures(bench_files):
    return {bench: measure(bench, read_wave(path)) for bench, path in bench_files.items()}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench, step", STEP_CASES)
@pytest.mark.parametrize("window", sorted(WINDOWS))
def test_window_deviation_matches_the_exponential(bench_figures, bench, step, window):
    figures, _ = bench_figures[bench]
    db, deg = SETTLING[bench][step].deviation(WINDOWS[window])
    assert figures[f"{step}_{window}_db"] == pytest.approx(db, rel=RELATIVE)
    assert figures[f"{step}_{window}_deg"] == pytest.approx(deg, rel=RELATIVE)


@pytest.mark.parametrize("window", sorted(WINDOWS))
def test_near_zero_step_reads_percent_of_the_first_carrier(bench_figures, window):
    figures, _ = bench_figures["tx_settle_modes"]
    settling = SETTLING["tx_settle_modes"]
    expected = settling["turn_off"].percent(WINDOWS[window], settling["turn_on"])
    assert expected > 0.5
    assert figures[f"turn_off_{window}_pct"] == pytest.approx(expected, rel=RELATIVE)
    assert figures[f"worst_{window}_pct"] == figures[f"turn_off_{window}_pct"]
    assert f"turn_off_{window}_db" not in figures
    assert f"turn_off_{window}_deg" not in figures


@pytest.mark.parametrize("bench", BENCHES)
def test_windows_are_told_apart(bench_figures, bench):
    figures, _ = bench_figures[bench]
    step, settling = next(iter(SETTLING[bench].items()))
    late, early = settling.deviation(WINDOWS["w12"])[0], settling.deviation(WINDOWS["w8"])[0]
    assert early / late > 1.8
    assert figures[f"{step}_w8_db"] / figures[f"{step}_w12_db"] == pytest.approx(early / late, rel=RELATIVE)


@pytest.mark.parametrize("bench", BENCHES)
def test_worst_leaves_out_the_near_zero_step(bench_figures, bench):
    figures, _ = bench_figures[bench]
    steps = [step for step in SETTLING[bench] if (bench, step) not in NEAR_ZERO]
    for window in WINDOWS:
        for unit in ("db", "deg"):
            assert figures[f"worst_{window}_{unit}"] == max(abs(figures[f"{step}_{window}_{unit}"])
                                                            for step in steps)
        assert (f"worst_{window}_pct" in figures) == (bench == "tx_settle_modes")


@pytest.mark.parametrize("bench", BENCHES)
def test_table_runs_from_period_1_to_16(bench_figures, bench):
    _, tables = bench_figures[bench]
    assert [name for name, _, _ in tables] == list(SETTLING[bench])
    first = next(iter(SETTLING[bench].values()))
    for name, segment, rows in tables:
        assert len(rows) == 16
        settling = SETTLING[bench][name]
        if (bench, name) in NEAR_ZERO:
            assert rows[9]["pct"] == pytest.approx(settling.percent((10, 10), first), rel=2 * RELATIVE)
            for period in range(13, 17):
                expected = settling.percent((period, period), first)
                assert rows[period - 1]["pct"] == pytest.approx(expected, rel=2 * RELATIVE, abs=0.01)
            continue
        db, deg = settling.deviation((10, 10))
        assert rows[9]["db"] == pytest.approx(db, rel=2 * RELATIVE)
        assert rows[9]["deg"] == pytest.approx(deg, rel=2 * RELATIVE)
        assert abs(np.mean([row["db"] for row in rows[12:]])) < 0.01


@pytest.mark.parametrize("bench", BENCHES)
def test_settled_carrier_reads_zero(bench):
    flat = [Settling(0.0, 0.0, 1.0)] * len(BENCH_CODES[bench])
    figures, _ = measure(bench, as_wave(bench_wave(bench, flat)))
    assert all(abs(value) < 0.005 for value in figures.values())

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", BENCHES)
def test_cli_prints_figures_and_table(bench_files, bench):
    result = run_settle(bench, directory=bench_files[bench].parent)
    figures = figures_of(result)
    expected = set()
    for step in SETTLING[bench]:
        units = ("pct",) if (bench, step) in NEAR_ZERO else ("db", "deg")
        expected |= {f"{step}_{window}_{unit}" for window in WINDOWS for unit in units}
    units = ("db", "deg", "pct") if bench == "tx_settle_modes" else ("db", "deg")
    expected |= {f"worst_{window}_{unit}" for window in WINDOWS for unit in units}
    assert set(figures) == expected
    assert all(np.isfinite(value) for value in figures.values())
    rows = [line for line in result.stdout.splitlines() if line.split()[:1] and line.split()[0].isdigit()]
    assert len(rows) == 16 * len(SETTLING[bench])


def test_cli_takes_an_explicit_path(bench_files, tmp_path):
    result = run_settle("tx_settle_axes", bench_files["tx_settle_axes"], directory=tmp_path)
    figures = figures_of(result)
    settling = SETTLING["tx_settle_axes"]["turn_on_i"]
    assert figures["turn_on_i_w12_db"] == pytest.approx(settling.deviation(WINDOWS["w12"])[0], rel=RELATIVE)

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_truncated_waveform_is_refused(tmp_path):
    data = bench_wave("tx_settle_quadrants")
    cut = data["time"] < data["time"][-1] - 6 * PERIOD
    write_wave(tmp_path / "wave.txt", {name: value[cut] for name, value in data.items()})
    assert_refused(run_settle("tx_settle_quadrants", directory=tmp_path), "truncated waveform")


def test_garbled_waveform_is_refused(bench_files, tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(bench_files["tx_settle_modes"].read_text())
    garble(path, 500)
    assert_refused(run_settle("tx_settle_modes", directory=tmp_path), "is not a number")


def test_missing_column_is_refused(tmp_path):
    names = [name for name in COLUMNS if name != "rf"]
    write_wave(tmp_path / "wave.txt", bench_wave("tx_settle_axes"), names)
    assert_refused(run_settle("tx_settle_axes", directory=tmp_path), "rf")


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_step_is_refused(tmp_path, bench):
    codes = BENCH_CODES[bench][:-1]
    settling = list(SETTLING[bench].values())[:-1]
    write_wave(tmp_path / "wave.txt", settle_wave(settling, codes, carriers=LEAKAGE))
    assert_refused(run_settle(bench, directory=tmp_path), "expected the segments")


@pytest.mark.parametrize("bench", BENCHES)
def test_wrong_order_is_refused(bench):
    codes = BENCH_CODES[bench][::-1]
    settling = list(SETTLING[bench].values())[::-1]
    with pytest.raises(MeasureError, match="in that order"):
        measure(bench, as_wave(settle_wave(settling, codes, carriers=LEAKAGE)))


def test_another_bench_is_refused(bench_files):
    with pytest.raises(MeasureError, match="tx_settle_axes expected the segments"):
        measure("tx_settle_axes", read_wave(bench_files["tx_settle_modes"]))


def test_dead_carrier_is_refused():
    data = bench_wave("tx_settle_quadrants")
    data["rf"] = np.zeros_like(data["rf"])
    with pytest.raises(MeasureError, match="turn_on has no carrier"):
        measure("tx_settle_quadrants", as_wave(data))


def test_unknown_bench_is_refused(bench_files):
    assert_refused(run_settle("tx_settle", bench_files["tx_settle_modes"]), "unknown bench 'tx_settle'")


def test_no_bench_is_refused(bench_files):
    assert_refused(run_settle(directory=bench_files["tx_settle_modes"].parent), "expected a bench")


def test_no_path_and_no_folder_is_refused():
    assert_refused(run_settle("tx_settle_quadrants"), "SIGNOFF_DIR is not set")
