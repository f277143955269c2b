# ============================================================================
# test_rf_cli.py  Waveform reader, command line and plots
# ============================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

from command_line import FIGURE, assert_refused, garble, printed_figures, run_module

import rf_waves
from rf_waves import BENCH_CODES, COLUMNS, QUADRANT_CODES, bench_wave, write_wave
from hydrac.plot import main as plot_main, spectrum
from hydrac.rf import bench_holds, main, measure
from hydrac.segments import find_segments
from hydrac.wave import MeasureError, read_wave


EXPECTED = {
    "tx_quadrants": {"pout_dbm", "quad_error_db", "supply_mw", "drain_eff_pct"},
    "tx_modes":     {"low_drop_db", "leakage_dbc", "pout_full_dbm", "pout_low_dbm"},
    "tx_axes":      {"irr_db", "gain_imbalance_db", "phase_imbalance_deg"},
    "tx_superposition": {"irr_db", "gain_imbalance_db", "phase_imbalance_deg", "superposition_db"},
}


def run_rf(*arguments, directory=None):
    return run_module("hydrac.rf", *arguments, directory=directory)


def run_main(arguments, capsys):
    """The command line in this process, as (exit code, stdout, stderr)."""
    code = main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return subprocess.CompletedProcess(arguments, code, captured.out, captured.err)


@pytest.fixture(scope="session")
def bench_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    carriers = {(0, 0, True): 0.002}
    return {bench: write_wave(folder / f"{bench}.txt", bench_wave(codes, rf_waves.sine(carriers)))
            for bench, codes in BENCH_CODES.items()}


@pytest.fixture
def bench_file(bench_files, tmp_path):
    def copy(bench, name="wave.txt"):
        return Path(shutil.copy(bench_files[bench], tmp_path / name))
    return copy

# ----------------------------------------------------------------------------
# Command line figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", sorted(EXPECTED))
def test_cli_prints_parsable_figures(tmp_path, bench_file, bench):
    bench_file(bench)
    result = run_rf(bench, directory=tmp_path)
    figures = printed_figures(result)
    assert set(figures) == EXPECTED[bench]
    assert all(math.isfinite(value) for value in figures.values())


def test_cli_takes_an_explicit_path(bench_file, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    path = bench_file("tx_quadrants", "other.txt")
    result = run_main(["tx_quadrants", path], capsys)
    assert result.returncode == 0, result.stderr
    first = FIGURE.match(result.stdout.splitlines()[0])
    assert first.group(1) == "pout_dbm"
    assert float(first.group(2)) == pytest.approx(10 * math.log10(2 / 100 / 1e-3), abs=0.01)


def test_columns_in_any_order_with_extras(tmp_path):
    data = bench_wave(QUADRANT_CODES, points=50)
    data["v_bias"] = np.full_like(data["time"], 0.6)
    reference = measure("tx_quadrants", read_wave(write_wave(tmp_path / "plain.txt", data)))
    names = COLUMNS[::-1] + ["v_bias"]
    names.remove("time")
    names.insert(5, "time")
    shuffled = measure("tx_quadrants", read_wave(write_wave(tmp_path / "shuffled.txt", data, names)))
    assert shuffled == pytest.approx(reference)

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def garble_row(path):
    garble(path, 40)


def shorten(path):
    lines = path.read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


def drop_column(path):
    write_wave(path, bench_wave(QUADRANT_CODES, points=50), [name for name in COLUMNS if name != "i_vpa"])


def truncate(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-300]) + "\n")


# The cases marked True also run the command line in its own process.
BROKEN = {
    "missing":   (lambda path: path.unlink(),                 "cannot read waveform",  True),
    "empty":     (lambda path: path.write_text(""),           "empty waveform file",   True),
    "garbled":   (garble_row,                                     "line 41 holds",         True),
    "column":    (drop_column,                                "missing column i_vpa",  True),
    "no_rows":   (lambda path: path.write_text(" time rf\n"), "fewer than two rows",   False),
    "short_row": (shorten,                                    "line 41 has 22 values", False),
    "truncated": (truncate,                                   "truncated waveform",    False),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_waveform_is_refused(tmp_path, bench_file, capsys, monkeypatch, case):
    path = bench_file("tx_quadrants")
    damage, message, separate = BROKEN[case]
    damage(path)
    with pytest.raises(MeasureError, match=message):
        measure("tx_quadrants", read_wave(path))

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert_refused(run_main(["tx_quadrants"], capsys), message)
    if separate:
        assert_refused(run_rf("tx_quadrants", directory=tmp_path), message)


def test_unknown_bench_is_refused(bench_file, capsys):
    path = bench_file("tx_quadrants")
    assert_refused(run_main(["tx_nokit", path], capsys), "unknown bench 'tx_nokit'")


def test_missing_signoff_dir_is_refused(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert_refused(run_main(["tx_modes"], capsys), "SIGNOFF_DIR is not set")


def test_non_numeric_header_is_required(bench_file):
    path = bench_file("tx_quadrants")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(MeasureError, match="not a header"):
        read_wave(path)


def test_time_running_backwards_is_refused(tmp_path):
    data = bench_wave(QUADRANT_CODES, points=50)
    data["time"] = data["time"].copy()
    data["time"][100] = data["time"][98]
    with pytest.raises(MeasureError, match="time runs backwards"):
        read_wave(write_wave(tmp_path / "wave.txt", data))

# ----------------------------------------------------------------------------
# Spectrum plot
# ----------------------------------------------------------------------------

def test_spectrum_levels(tmp_path):
    data = bench_wave(QUADRANT_CODES, points=200)
    harmonic = 0.1 * np.cos(2 * rf_waves.OMEGA * data["time"] + 0.3)
    data["rf"] = data["rf"] + np.where(data["time"] > 30 * rf_waves.PERIOD, harmonic, 0.0)
    wave = rf_waves.as_wave(data)
    frequency, level = spectrum(wave, find_segments(wave, holds=bench_holds("tx_quadrants"))[0])
    assert frequency[4] == pytest.approx(rf_waves.CARRIER_HZ)
    assert level[4] == pytest.approx(10 * math.log10(2 / 100 / 1e-3), abs=0.02)
    assert level[8] < -60
    assert frequency[-1] == pytest.approx(5.5 * rf_waves.CARRIER_HZ)


def test_plot_writes_a_png(tmp_path, bench_file):
    path = bench_file("tx_quadrants")
    output = tmp_path / "spectrum.png"
    assert plot_main([str(path), str(output), "--bench", "tx_quadrants"]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size > 5000


def test_constellation_writes_a_png(tmp_path, bench_file):
    path = bench_file("tx_quadrants")
    output = tmp_path / "constellation.png"
    assert plot_main([str(path), str(output), "--bench", "tx_quadrants", "--constellation"]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_constellation_without_the_quadrant_codes_is_refused(tmp_path, capsys):
    path = write_wave(tmp_path / "wave.txt", bench_wave([(63, 63, True), (63, 0, True)]))
    assert plot_main([str(path), str(tmp_path / "constellation.png"), "--constellation"]) != 0
    assert capsys.readouterr().err.startswith("Error:")


def test_plot_without_full_scale_segment_is_refused(tmp_path, capsys):
    path = write_wave(tmp_path / "wave.txt", bench_wave([(63, 0, True), (0, 63, True)]))
    assert plot_main([str(path), str(tmp_path / "spectrum.png")]) != 0
    assert capsys.readouterr().err.startswith("Error:")
