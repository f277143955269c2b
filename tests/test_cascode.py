# ============================================================================
# test_cascode.py  Cascode margin and ripple from synthetic waveforms
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import cascode_waves
import rf_waves
from cascode_waves import SEGMENT, as_wave, columns
from hydrac.cascode import COLUMNS, cascode_figures, margin_figures, ripple_figures
from hydrac.rf import measure
from hydrac.wave import MeasureError

SEGMENTS = {SEGMENT.key: SEGMENT}

# ----------------------------------------------------------------------------
# Margin
# ----------------------------------------------------------------------------

def test_known_trough_and_margin():
    figures = margin_figures(as_wave(columns(swing=1.0)), SEGMENT)
    assert figures["casc_trough_v"] == pytest.approx(0.62, abs=1e-3)
    assert figures["casc_margin_v"] == pytest.approx(0.62 - 0.40 - 0.20, abs=1e-3)
    assert figures["casc_trough_margin_v"] == pytest.approx(0.02, abs=1e-3)


def test_margin_follows_the_swing():
    figures = margin_figures(as_wave(columns(swing=0.5)), SEGMENT)
    assert figures["casc_trough_v"] == pytest.approx(1.12, abs=1e-3)
    assert figures["casc_margin_v"] == pytest.approx(0.52, abs=1e-3)


def test_margin_is_read_while_the_cascode_conducts():
    # Trough half a period away from the pulse: the cascode is off there.
    figures = margin_figures(as_wave(columns(swing=1.0, trough_degrees=180.0)), SEGMENT)
    assert figures["casc_trough_v"] == pytest.approx(0.62, abs=1e-3)
    assert figures["casc_trough_margin_v"] == pytest.approx(0.62 - 0.40 - 0.05, abs=1e-3)
    edge = 1.62 + np.cos(np.radians(45.0)) - 0.40 - 0.20
    assert figures["casc_margin_v"] == pytest.approx(edge, abs=2e-2)


@pytest.mark.parametrize("dips", [((10.0, 0.05), (350.0, 0.02)), ((10.0, 0.02), (350.0, 0.05))])
def test_worst_dip_is_picked_in_either_order(dips):
    figures = margin_figures(as_wave(columns(swing=1.0, dips=dips)), SEGMENT)
    base = 1.62 - np.cos(np.radians(10.0))
    assert figures["casc_margin_v"] == pytest.approx(base - 0.05 - 0.60, abs=2e-3)
    assert figures["casc_trough_v"] == pytest.approx(base - 0.05, abs=2e-3)


def test_no_drain_current_is_refused():
    data = columns()
    data["casc_id"] = -data["casc_id"]
    with pytest.raises(MeasureError, match="no drain current"):
        margin_figures(as_wave(data), SEGMENT)


@pytest.mark.parametrize("name", COLUMNS)
def test_missing_column_is_refused(name):
    data = columns()
    del data[name]
    with pytest.raises(MeasureError, match=name):
        cascode_figures("tx_quadrants", as_wave(data), SEGMENTS)


def test_missing_segment_is_refused():
    with pytest.raises(MeasureError, match=r"\(63,63\)"):
        cascode_figures("tx_quadrants", as_wave(columns()), {})

# ----------------------------------------------------------------------------
# Ripple
# ----------------------------------------------------------------------------

def test_known_ripple():
    figures = ripple_figures(as_wave(columns(ripple_mv=8.0, gate_ripple_mv=12.0, bias_ripple_mv=3.0,
                                             far_bias_ripple_mv=5.0)), SEGMENT)
    assert figures["vcasc_ripple_mv"] == pytest.approx(8.0, abs=0.05)
    assert figures["casc_gate_ripple_mv"] == pytest.approx(12.0, abs=0.05)
    assert figures["vbias_ripple_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["vbias_far_ripple_mv"] == pytest.approx(5.0, abs=0.05)


def test_bias_ripple_is_taken_against_the_core_ground():
    figures = ripple_figures(as_wave(columns(ripple_mv=8.0, bias_ripple_mv=3.0, bounce_mv=40.0)), SEGMENT)
    assert figures["vss_bounce_mv"] == pytest.approx(40.0, abs=0.05)
    assert figures["vbias_ripple_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["vcasc_ripple_mv"] == pytest.approx(8.0, abs=0.05)
    assert figures["vcasc_core_ripple_mv"] == pytest.approx(32.0, abs=0.1)

# ----------------------------------------------------------------------------
# Figures of the transmitter benches
# ----------------------------------------------------------------------------

def bench_with_cascode(bench, codes, **variant):
    data = rf_waves.bench_wave(codes)
    data.update({name: column for name, column in columns(time=data["time"], **variant).items() if name != "time"})
    return rf_waves.as_wave(data, list(data))


def test_quadrant_bench_prints_the_margin():
    figures = measure("tx_quadrants", bench_with_cascode("tx_quadrants", rf_waves.QUADRANT_CODES, ripple_mv=4.0))
    assert figures["casc_margin_v"] == pytest.approx(0.02, abs=2e-3)
    assert figures["casc_trough_v"] == pytest.approx(0.62, abs=2e-3)
    assert figures["vcasc_ripple_mv"] == pytest.approx(4.0, abs=0.05)


def test_axis_bench_prints_the_ripple_alone():
    figures = measure("tx_axes", bench_with_cascode("tx_axes", rf_waves.AXIS_CODES, ripple_mv=6.0))
    assert figures["vcasc_ripple_mv"] == pytest.approx(6.0, abs=0.05)
    assert "casc_margin_v" not in figures


def test_bench_with_part_of_the_columns_is_refused():
    data = rf_waves.bench_wave(rf_waves.QUADRANT_CODES)
    data["vcasc"] = np.full_like(data["time"], 1.45)
    with pytest.raises(MeasureError, match="casc_drain"):
        measure("tx_quadrants", rf_waves.as_wave(data, list(data)))


def test_bench_without_the_columns_gives_no_cascode_figure():
    figures = measure("tx_quadrants", rf_waves.as_wave(rf_waves.bench_wave(rf_waves.QUADRANT_CODES)))
    assert not any(name.startswith(("casc_", "vcasc_", "vbias_", "vss_")) for name in figures)
