# ============================================================================
# test_rf_carrier.py  Exact carrier integral and carrier period from clk_code
# ============================================================================

import cmath
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import rf_waves
from rf_waves import AXIS_CODES, QUADRANT_CODES, as_wave, bench_wave
from hydrac.harmonics import harmonic_phasor
from hydrac.rf import axis_figures, bench_holds, measure, phasor, settled_phasor, window
from hydrac.segments import PERIOD, Segment, find_segments
from hydrac.wave import MeasureError

OMEGA = 2 * math.pi / PERIOD
AXIS_HOLDS = bench_holds("tx_axes")

# clk_code ramp corners in degrees of the carrier, so that its crossings
# fall on the grid as at a source's breakpoints
CLOCK_KNOTS = [0.0, 360.0 * rf_waves.EDGE / PERIOD]


def trapezoid_phasor(time, value, start, stop):
    points, samples = window(time, value, start, stop)
    product = samples * np.exp(-1j * OMEGA * points)
    return np.sum((product[1:] + product[:-1]) * np.diff(points)) / (stop - start)


def analytic_irr(gain, phase_deg):
    cosine = math.cos(math.radians(phase_deg))
    return 10 * math.log10((1 + 2 * gain * cosine + gain ** 2) / (1 - 2 * gain * cosine + gain ** 2))


def axis_carriers(gain, phase_deg):
    turn = 0.8 * cmath.exp(0.7j)
    return {AXIS_CODES[0]: turn, AXIS_CODES[1]: 1j * gain * cmath.exp(1j * math.radians(phase_deg)) * turn}


def scaled(data, ratio):
    """The same bench run with every time multiplied by ratio, so the carrier is divided by it."""
    data = dict(data)
    data["time"] = data["time"] * ratio
    return data

# ----------------------------------------------------------------------------
# Exact integral of the piecewise-linear waveform
# ----------------------------------------------------------------------------

def test_ramp_on_coarse_grid_is_exact():
    time = PERIOD * np.array([0.0, 0.13, 0.41, 0.52, 0.9, 1.0])
    value = time / PERIOD

    # 2/T times the integral of (t/T) exp(-j w t) over one period is j/pi
    assert phasor(time, value, 0.0, PERIOD) == pytest.approx(1j / math.pi, abs=1e-12)
    assert abs(trapezoid_phasor(time, value, 0.0, PERIOD) - 1j / math.pi) > 0.01


def test_jump_on_repeated_time_point():
    time = PERIOD * np.array([0.0, 0.3, 0.5, 0.5, 0.8, 1.0])
    value = np.array([1.0, 1.0, 1.0, 0.0, 0.0, 0.0])
    assert phasor(time, value, 0.0, PERIOD) == pytest.approx(-2j / math.pi, abs=1e-12)


@pytest.mark.parametrize("seed", [1, 2])
def test_uneven_grid_against_quadrature(seed):
    rng = np.random.default_rng(seed)
    time = np.sort(np.concatenate(([0.0, 8 * PERIOD], rng.uniform(0, 8 * PERIOD, 70))))
    value = rng.normal(0.0, 1.0, time.size)
    start, stop = 1.37 * PERIOD, 5.37 * PERIOD

    def part(kernel):
        return integrate.quad(lambda t: np.interp(t, time, value) * kernel(OMEGA * t), start, stop,
                              points=time[(time > start) & (time < stop)], limit=400, epsabs=0, epsrel=1e-11)[0]

    expected = 2 * (part(np.cos) - 1j * part(np.sin)) / (stop - start)
    assert phasor(time, value, start, stop) == pytest.approx(expected, rel=1e-8)
    assert abs(trapezoid_phasor(time, value, start, stop) / expected - 1) > 1e-3


def test_harmonic_uses_the_same_integral():
    time = rf_waves.time_grid(6 * PERIOD, 400, 3)
    value = 0.2 * np.cos(3 * OMEGA * time + 0.5) + np.cos(OMEGA * time)
    start, stop = 1.2 * PERIOD, 5.2 * PERIOD
    assert abs(harmonic_phasor(time, value, start, stop, 3)) == pytest.approx(0.2, rel=1e-3)
    assert harmonic_phasor(time, value, start, stop, 1) == pytest.approx(phasor(time, value, start, stop))

# ----------------------------------------------------------------------------
# Image rejection on a simulator-like grid
# ----------------------------------------------------------------------------

def drains(time, centres):
    theta = np.degrees(OMEGA * time) % 360.0
    return rf_waves.quarter(theta, centres[0]) - rf_waves.quarter(theta, centres[1])


def test_image_rejection_near_60_dbc_does_not_follow_the_grid():
    """Ideal 25 % pulses, Q late by the angle that gives 60 dBc, on 240 uneven steps a period."""
    skew = math.degrees(2 * math.atan(1e-3))
    i_centres = (45.0, 225.0)
    q_centres = (315.0 + skew, 135.0 + skew)
    knots = sorted({(centre + side * (45.0 + ramp)) % 360.0
                    for centre in i_centres + q_centres
                    for side in (-1, 1)
                    for ramp in (-rf_waves.PULSE_EDGE / 2, rf_waves.PULSE_EDGE / 2)})
    stop = 30 * PERIOD
    i_start, q_start = 10.3 * PERIOD, 18.3 * PERIOD
    fine = np.linspace(0.0, stop, 30 * 20000 + 1)

    def irr(rule, time):
        i_axis = rule(time, drains(time, i_centres), i_start, i_start + 4 * PERIOD)
        q_axis = rule(time, drains(time, q_centres), q_start, q_start + 4 * PERIOD)
        return axis_figures(i_axis, q_axis)["irr_db"]

    reference = irr(phasor, fine)
    assert reference == pytest.approx(60.0, abs=0.01)
    trapezoid_moves = []
    for seed in range(1, 6):
        coarse = rf_waves.time_grid(stop, 240, seed, knots)
        assert abs(irr(phasor, coarse) - reference) < 0.02
        trapezoid_moves.append(abs(irr(trapezoid_phasor, coarse) - reference))

    # the same grids move trapezoids visibly, so they test the integral
    assert max(trapezoid_moves) > 0.05

# ----------------------------------------------------------------------------
# Carrier period from clk_code
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.01, -0.01])
def test_carrier_one_percent_off_is_measured(offset):
    gain, phase_deg = 1.02, 1.5
    data = bench_wave(AXIS_CODES, rf_waves.sine(axis_carriers(gain, phase_deg)), knots=CLOCK_KNOTS)
    wave = as_wave(scaled(data, 1 / (1 + offset)))

    segments = find_segments(wave, holds=AXIS_HOLDS)
    for segment in segments:
        assert segment.period == pytest.approx(PERIOD / (1 + offset), rel=1e-6)
        assert segment.stop - segment.capture == pytest.approx(segment.hold * PERIOD / (1 + offset), rel=1e-6)

    figures = measure("tx_axes", wave)
    assert figures["irr_db"] == pytest.approx(analytic_irr(gain, phase_deg), abs=0.01)
    assert figures["gain_imbalance_db"] == pytest.approx(20 * math.log10(gain), abs=1e-3)
    assert figures["phase_imbalance_deg"] == pytest.approx(phase_deg, abs=0.01)

    # the nominal kernel turns by 7 deg across the window and refuses the segment
    with pytest.raises(MeasureError, match="not settled"):
        settled_phasor(wave, replace(segments[0], period=PERIOD))


def test_quadrant_power_at_another_carrier():
    carriers = {code: 0.5 * cmath.exp(1j * math.pi * (0.25 + 0.5 * k)) for k, code in enumerate(QUADRANT_CODES)}
    data = bench_wave(QUADRANT_CODES, rf_waves.sine(carriers), knots=CLOCK_KNOTS)
    figures = measure("tx_quadrants", as_wave(scaled(data, 1 / 1.01)))
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(0.25 / 100 / 1e-3), abs=0.01)
    assert figures["quad_error_db"] < -60


def test_nominal_carrier_is_taken_exactly():
    """clk_code crossings read a few ps off on a coarse grid, which must not turn the carriers."""
    data = bench_wave(AXIS_CODES, rf_waves.sine(axis_carriers(1.0, 0.1)))
    for ratio in (1.0, 1.0002):
        segments = find_segments(as_wave(scaled(data, ratio)), holds=AXIS_HOLDS)
        assert all(segment.period == PERIOD for segment in segments)


def test_default_period_is_nominal():
    segment = Segment(1e-9, 63, 0, True, 8)
    assert segment.period == PERIOD
    assert segment.start == pytest.approx(1e-9 + 4 * PERIOD)
    assert segment.stop == pytest.approx(1e-9 + 8 * PERIOD)

# ----------------------------------------------------------------------------
# Refused code clocks
# ----------------------------------------------------------------------------

def test_divider_fault_is_refused():
    data = bench_wave(AXIS_CODES, knots=CLOCK_KNOTS)
    with pytest.raises(MeasureError, match="more than 10 %"):
        find_segments(as_wave(scaled(data, 1.25)), holds=AXIS_HOLDS)


def test_glitch_on_clk_code_is_refused():
    data = bench_wave(AXIS_CODES, knots=CLOCK_KNOTS)
    captures = rf_waves.capture_times(AXIS_CODES)

    # one clock period stretched by 3 % inside the first hold
    time = data["time"]
    shift = np.clip((time - captures[0] - 1.5 * rf_waves.CLOCK_PERIODS * PERIOD) / PERIOD, 0.0, 0.12) * PERIOD
    phase = np.mod(time - shift, rf_waves.CLOCK_PERIODS * PERIOD)
    half = rf_waves.CLOCK_PERIODS / 2 * PERIOD
    data["clk_code"] = rf_waves.VDD * np.interp(phase, [0, rf_waves.EDGE, half, half + rf_waves.EDGE, 2 * half],
                                                 [0, 1, 1, 0, 0])
    with pytest.raises(MeasureError, match="not a steady clock"):
        find_segments(as_wave(data), holds=AXIS_HOLDS)


def test_no_clock_after_the_last_capture_is_refused():
    data = bench_wave(AXIS_CODES, knots=CLOCK_KNOTS)
    last = rf_waves.capture_times(AXIS_CODES)[-1]
    keep = data["time"] <= last + 2 * PERIOD
    with pytest.raises(MeasureError, match="truncated waveform"):
        find_segments(as_wave({name: column[keep] for name, column in data.items()}),
                      holds=AXIS_HOLDS)
