# ============================================================================
# test_rf_benches.py  Bench figures from synthetic waveforms
# ============================================================================

import cmath
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import rf_waves
from rf_waves import AXIS_CODES, MODE_CODES, QUADRANT_CODES, SUPERPOSITION_CODES, VDD, as_wave, bench_wave
from hydrac.rf import BENCHES, measure
from hydrac.segments import find_segments
from hydrac.wave import MeasureError

ROOT   = Path(__file__).resolve().parent.parent
PERIOD = rf_waves.PERIOD
OMEGA  = rf_waves.OMEGA
TURNS  = [cmath.exp(1j * math.pi * (0.25 + 0.5 * k)) for k in range(4)]


def dbm_of(volts):
    return 10 * math.log10(volts ** 2 / 100 / 1e-3)


def quadrant_carriers(amplitudes):
    return {code: amplitude * turn for code, amplitude, turn in zip(QUADRANT_CODES, amplitudes, TURNS)}

# ----------------------------------------------------------------------------
# Output power, supply and efficiency
# ----------------------------------------------------------------------------

def test_one_volt_sine_is_ten_dbm():
    wave = as_wave(bench_wave(QUADRANT_CODES, rf_waves.sine(quadrant_carriers([1.0] * 4))))
    figures = measure("tx_quadrants", wave)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["quad_error_db"] < -60


def test_halved_amplitude_is_six_db_lower():
    carriers = {MODE_CODES[0]: 1.0 * cmath.exp(0.3j), MODE_CODES[1]: 0.5 * cmath.exp(0.5j), MODE_CODES[2]: 0.001}
    figures = measure("tx_modes", as_wave(bench_wave(MODE_CODES, rf_waves.sine(carriers))))
    assert figures["pout_full_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["pout_low_dbm"] == pytest.approx(10.0 - 6.0206, abs=0.01)
    assert figures["low_drop_db"] == pytest.approx(6.0206, abs=0.01)


def test_supply_power_and_drain_efficiency():
    currents = {QUADRANT_CODES[0]: (5e-3, 12e-3)}
    data = bench_wave(QUADRANT_CODES, rf_waves.sine(quadrant_carriers([1.0] * 4)), currents=currents)

    # Ripple at twice the carrier averages out over whole periods.
    data["i_vpa"] = data["i_vpa"] + 4e-3 * np.cos(2 * OMEGA * data["time"] + 0.4)

    figures = measure("tx_quadrants", as_wave(data))
    assert figures["supply_mw"] == pytest.approx(VDD * 17.0, abs=0.01)
    assert figures["drain_eff_pct"] == pytest.approx(100 * 10.0 / (VDD * 12.0), abs=0.05)


@pytest.mark.parametrize("amplitudes", [[0.8, 1.0, 0.95, 0.9], [1.0, 0.95, 0.9, 0.8]])
def test_lowest_quadrant_power_is_reported(amplitudes):
    wave = as_wave(bench_wave(QUADRANT_CODES, rf_waves.sine(quadrant_carriers(amplitudes))))
    assert measure("tx_quadrants", wave)["pout_dbm"] == pytest.approx(dbm_of(0.8), abs=0.01)

# ----------------------------------------------------------------------------
# Leakage and low range
# ----------------------------------------------------------------------------

def test_leakage_and_low_drop_known_ratios():
    full = 0.9 * cmath.exp(1.2j)
    carriers = {
        MODE_CODES[0]: full,
        MODE_CODES[1]: full * 10 ** (-12 / 20) * cmath.exp(0.05j),
        MODE_CODES[2]: full * 10 ** (-45 / 20) * cmath.exp(2.0j),
    }
    figures = measure("tx_modes", as_wave(bench_wave(MODE_CODES, rf_waves.sine(carriers), points=128)))
    assert figures["leakage_dbc"] == pytest.approx(-45.0, abs=0.05)
    assert figures["low_drop_db"] == pytest.approx(12.0, abs=0.01)


def drifting_leak(level, drift):
    """Modes bench whose (0,0) carrier grows by drift (a fraction of full scale) per 2 periods."""
    base = rf_waves.sine()

    def rf(time, code, start):
        if code != (0, 0, True) or start == 0.0:
            return base(time, code, start)
        amplitude = level + drift * (time - start) / (2 * PERIOD)
        return amplitude * np.cos(OMEGA * time)
    return rf


def test_leakage_settling_is_judged_on_full_scale():
    full = abs(rf_waves.ideal(MODE_CODES[0]))

    # A -45 dBc leak that moves 0.2% of full scale passes, though it moves 3 dB itself.
    quiet = drifting_leak(full * 10 ** (-45 / 20), 0.002 * full)
    figures = measure("tx_modes", as_wave(bench_wave(MODE_CODES, quiet)))
    assert -45 < figures["leakage_dbc"] < -35

    loud = drifting_leak(full * 10 ** (-25 / 20), 0.01 * full)
    with pytest.raises(MeasureError, match=r"\(0,0\) full range is not settled"):
        measure("tx_modes", as_wave(bench_wave(MODE_CODES, loud)))

# ----------------------------------------------------------------------------
# Image rejection
# ----------------------------------------------------------------------------

def test_image_rejection_of_known_imbalance():
    gain, phase_deg = 1.05, 3.0
    turn = 0.7 * cmath.exp(0.9j)
    image = 1j * gain * cmath.exp(1j * math.radians(phase_deg)) * turn
    carriers = dict(zip(SUPERPOSITION_CODES, [turn, image, (turn + image) / 0.98]))
    figures = measure("tx_superposition",
                      as_wave(bench_wave(SUPERPOSITION_CODES, rf_waves.sine(carriers), points=256)))

    cosine = math.cos(math.radians(phase_deg))
    expected = 10 * math.log10((1 + 2 * gain * cosine + gain ** 2) / (1 - 2 * gain * cosine + gain ** 2))
    assert figures["irr_db"] == pytest.approx(expected, abs=0.01)
    assert figures["gain_imbalance_db"] == pytest.approx(20 * math.log10(gain), abs=0.002)
    assert figures["phase_imbalance_deg"] == pytest.approx(phase_deg, abs=0.01)
    assert figures["superposition_db"] == pytest.approx(20 * math.log10(0.98), abs=0.01)
    axes = measure("tx_axes", as_wave(bench_wave(AXIS_CODES, rf_waves.sine(carriers), points=256)))
    assert axes["irr_db"] == pytest.approx(expected, abs=0.01)
    assert "superposition_db" not in axes


def pulse_figures(bench, codes, **variant):
    data = bench_wave(codes, rf_waves.pulse_train(**variant), points=128, knots=rf_waves.PULSE_KNOTS)
    return measure(bench, as_wave(data))


def test_pulse_trains_in_the_right_order():
    assert pulse_figures("tx_axes", AXIS_CODES)["irr_db"] >= 60
    assert pulse_figures("tx_quadrants", QUADRANT_CODES)["quad_error_db"] < -60


def test_pulse_trains_with_paths_exchanged():
    assert pulse_figures("tx_axes", AXIS_CODES, swap_paths=True)["irr_db"] < 0


def test_pulse_trains_with_q_sign_inverted():
    assert pulse_figures("tx_axes", AXIS_CODES, invert_q=True)["irr_db"] < 0
    assert pulse_figures("tx_quadrants", QUADRANT_CODES, invert_q=True)["quad_error_db"] > -20

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def ramped(code, gain_per_period=0.0, degrees_per_period=0.0):
    base = rf_waves.sine({(0, 0, True): 0.002})

    def rf(time, this_code, start):
        if this_code != code or start == 0.0:
            return base(time, this_code, start)
        periods = (time - start) / PERIOD
        carrier = rf_waves.ideal(code) * (1 + gain_per_period * periods)
        return np.real(carrier * np.exp(1j * (OMEGA * time + np.radians(degrees_per_period * periods))))
    return rf


def test_amplitude_ramp_is_refused():
    rf = ramped(QUADRANT_CODES[1], gain_per_period=0.01)
    with pytest.raises(MeasureError, match=r"\(-63,63\) full range is not settled"):
        measure("tx_quadrants", as_wave(bench_wave(QUADRANT_CODES, rf)))


def test_phase_drift_is_refused():
    rf = ramped(QUADRANT_CODES[2], degrees_per_period=0.2)
    with pytest.raises(MeasureError, match="not settled"):
        measure("tx_quadrants", as_wave(bench_wave(QUADRANT_CODES, rf)))


def test_low_range_is_judged_on_its_own_carrier():
    rf = ramped(MODE_CODES[1], gain_per_period=0.006)
    data = bench_wave(MODE_CODES, rf)
    with pytest.raises(MeasureError, match=r"\(63,63\) low range is not settled"):
        measure("tx_modes", as_wave(data))


def test_window_phasor_spans_all_four_periods():
    rf = ramped(MODE_CODES[0], gain_per_period=0.0025)
    figures = measure("tx_modes", as_wave(bench_wave(MODE_CODES, rf)))

    # The window runs from 7.5 to 11.5 periods after the carrier steps.
    expected = 10 * math.log10(2 / 100 / 1e-3) + 20 * math.log10(1 + 9.5 * 0.0025)
    assert figures["pout_full_dbm"] == pytest.approx(expected, abs=0.004)


def test_small_drift_within_limits_is_accepted():
    rf = ramped(QUADRANT_CODES[2], gain_per_period=0.0015, degrees_per_period=0.1)
    figures = measure("tx_quadrants", as_wave(bench_wave(QUADRANT_CODES, rf)))
    assert figures["pout_dbm"] == pytest.approx(dbm_of(math.sqrt(2)), abs=0.01)

# ----------------------------------------------------------------------------
# Segments
# ----------------------------------------------------------------------------

def test_truncated_window_is_refused():
    data = bench_wave(QUADRANT_CODES)
    keep = data["time"] < data["time"][-1] - 2 * PERIOD
    with pytest.raises(MeasureError, match="truncated"):
        measure("tx_quadrants", as_wave({name: column[keep] for name, column in data.items()}))


def test_code_change_inside_hold_is_refused():
    data = bench_wave(MODE_CODES)
    capture = rf_waves.capture_times(MODE_CODES)[2]
    glitch = (data["time"] > capture + 4.5 * PERIOD) & (data["time"] < capture + 5.5 * PERIOD)
    data["cq0"] = np.where(glitch, VDD - data["cq0"], data["cq0"])
    with pytest.raises(MeasureError, match="inside the 8-period hold"):
        measure("tx_modes", as_wave(data))


def test_missing_segment_is_named():
    with pytest.raises(MeasureError, match=r"no segment at code \(63,-63\) full range"):
        measure("tx_quadrants", as_wave(bench_wave(QUADRANT_CODES[:3])))
    with pytest.raises(MeasureError, match=r"\(63,63\) low range"):
        measure("tx_modes", as_wave(bench_wave([MODE_CODES[0], MODE_CODES[2]])))


def test_repeated_code_uses_the_last_segment():
    codes = [MODE_CODES[0], MODE_CODES[1], MODE_CODES[0], MODE_CODES[2]]
    first_capture = rf_waves.capture_times(codes)[0] + rf_waves.LATENCY
    base = rf_waves.sine({MODE_CODES[2]: 0.001})

    def rf(time, code, start):
        scale = 0.5 if start == first_capture else 1.0
        return scale * base(time, code, start)

    figures = measure("tx_modes", as_wave(bench_wave(codes, rf)))
    assert figures["pout_full_dbm"] == pytest.approx(dbm_of(math.sqrt(2)), abs=0.01)


def test_segment_codes_and_timing():
    codes = [(63, 0, True), (-0.0, 63, True), (-5, -0.0, False), (0, -63, True)]
    holds = [8, 12, 12, 8]
    wave = as_wave(bench_wave(codes, preset=(5, 5, True), holds=holds))
    segments = find_segments(wave, holds={(63, 0, True): 8, (0, -63, True): 8})
    assert [segment.key for segment in segments] == [(63, 0, True), (0, 63, True), (-5, 0, False), (0, -63, True)]
    captures = rf_waves.capture_times(codes, holds)
    # The random time grid cuts the corners of the clock ramps by a few ps.
    assert [segment.capture for segment in segments] == pytest.approx(list(captures), abs=1e-11)
    assert [segment.hold for segment in segments] == holds
    assert segments[0].start - segments[0].capture == pytest.approx(4 * PERIOD)
    assert segments[0].stop - segments[0].capture == pytest.approx(8 * PERIOD)
    assert segments[1].start - segments[1].capture == pytest.approx(8 * PERIOD)
    assert segments[1].stop - segments[1].capture == pytest.approx(12 * PERIOD)


def test_hold_longer_than_the_bench_expects_is_refused():
    # The window would sit 4 periods before the end of the code.
    data = bench_wave(AXIS_CODES, holds=[16, 8])
    with pytest.raises(MeasureError, match="past the end of its 12-period hold"):
        measure("tx_axes", as_wave(data))


def test_hold_shorter_than_the_bench_expects_is_refused():
    data = bench_wave(QUADRANT_CODES, holds=[8, 8, 8, 8])
    with pytest.raises(MeasureError, match="inside the 12-period hold"):
        measure("tx_quadrants", as_wave(data))


DECK_PARAMETER = re.compile(r"\b(seg\d)_([iqrh])\s*=\s*(-?\d+)")


@pytest.mark.parametrize("bench", ["tx_quadrants", "tx_modes", "tx_axes", "tx_superposition"])
def test_deck_holds_match_the_measurement(bench):
    """Codes and holds of each deck, in carrier periods, against hydrac.rf.BENCHES."""
    text = (ROOT / "benches" / f"{bench}.spice").read_text()
    values = {f"{segment}_{name}": int(value) for segment, name, value in DECK_PARAMETER.findall(text)}
    expected = BENCHES[bench]
    deck = [((values[f"seg{k}_i"], values[f"seg{k}_q"], bool(values[f"seg{k}_r"])), 4 * values[f"seg{k}_h"])
            for k in range(1, len(expected) + 1)]
    assert deck == expected
    total = "+".join(f"seg{k}_h" for k in range(1, len(expected) + 1))
    assert f"t_stop = {{t_capture + ({total})*t_code + 1n}}" in text


def test_negative_zero_codes_count_as_zero():
    codes = [(63, -0.0, True), (-0.0, 63, True), (-63, 0, True), (-0.0, -63, True), (63, 63, True)]
    figures = measure("tx_axes", as_wave(bench_wave(codes)))
    assert figures["irr_db"] > 60
