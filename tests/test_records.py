# ============================================================================
# test_records.py  Model records over every code
# ============================================================================

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

from hydrac.model import CELLS, CODES, identity_compression, write_table
from hydrac.records import main, records, ssb_spectrum

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


def table_model(transfer_i=None, transfer_q=None, **changes):
    straight = np.arange(CODES) / CELLS
    model = {"transfer_i": straight if transfer_i is None else transfer_i,
             "transfer_q": straight if transfer_q is None else transfer_q,
             "amplitude_i": 0.5, "amplitude_q": 0.5, "phase_i_deg": 0.0, "quadrature_error_deg": 0.0,
             "range_ratio": 0.25, "range_phase_deg": 0.0, "leakage_re": 0.0, "leakage_im": 0.0,
             "compression": identity_compression(0.5, 1.0)}
    model.update(changes)
    return model


def bent(height):
    codes = np.arange(CODES)
    return (codes + height * 4 * codes * (CELLS - codes) / CELLS ** 2) / CELLS

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

@needs_icarus
def test_records_of_an_ideal_table(tmp_path):
    folder = tmp_path / "typical"
    folder.mkdir()
    write_table(folder / "model_table.txt", table_model())
    figures = records([folder], tmp_path / "transfer.png")
    assert figures["typical_i_inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["typical_q_dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["typical_constellation_error_pct"] == pytest.approx(0, abs=1e-6)
    assert (tmp_path / "transfer.png").stat().st_size > 1000


@needs_icarus
def test_each_axis_reads_its_own_table(tmp_path):
    folder = tmp_path / "slow_cold"
    folder.mkdir()
    write_table(folder / "model_table.txt", table_model(transfer_i=bent(2.0), transfer_q=bent(0.5)))
    figures = records([folder])
    assert figures["slow_cold_i_inl_lsb"] == pytest.approx(2.0 * 4 * 31 * 32 / CELLS ** 2, rel=1e-6)
    assert figures["slow_cold_q_inl_lsb"] == pytest.approx(0.5 * 4 * 31 * 32 / CELLS ** 2, rel=1e-6)
    assert figures["slow_cold_constellation_error_pct"] > 1.0


def test_records_refuse_a_folder_without_a_table(tmp_path):
    assert main([str(tmp_path)]) == 1
    assert main([]) == 1

# ----------------------------------------------------------------------------
# Single-sideband tone
# ----------------------------------------------------------------------------

@needs_icarus
def test_single_sideband_tone_of_an_ideal_table(tmp_path):
    write_table(tmp_path / "model_table.txt", table_model())
    figures = ssb_spectrum(tmp_path / "model_table.txt", tmp_path / "run")
    assert figures["ssb_image_dbc"] < -60
    assert -60 < figures["ssb_spur_dbc"] < -30


@needs_icarus
def test_single_sideband_image_of_a_quadrature_error(tmp_path):
    write_table(tmp_path / "model_table.txt", table_model(quadrature_error_deg=2.0))
    figures = ssb_spectrum(tmp_path / "model_table.txt", tmp_path / "run")
    assert figures["ssb_image_dbc"] == pytest.approx(20 * np.log10(np.radians(2.0) / 2), abs=0.3)
