# ============================================================================
# test_model.py  Model tables, compression, model runs and their figures
# ============================================================================

import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

from array_codes_waves import row_slip_cells
from model_waves import bowed_table, i_wave, known_model, q_wave, write_wave
from hydrac import rf
from hydrac.model import (CARRIER_CODES, CELLS, CODES, COMPRESSION_CODES, EXTRAPOLATION, FULL_CODE, I_AXIS, LOW_CODE,
                          Q_AXIS, Q_HOLDS, ROOT, SCALARS, TABLE_ENTRIES, Compression, agreement, carrier, fit_compression,
                          fitted_model, i_carriers, identity_compression, inl_model, linear_carrier, linearity,
                          parse_model_output, path_model, q_carriers, range_ratio, run_model, top_gain_db, transfer, write_table)
from hydrac.segments import PERIOD
from hydrac.wave import MeasureError, read_wave

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")

# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def test_straight_line_has_no_inl():
    figures = linearity(0.01 + 0.5 * np.arange(CODES))
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)


def test_bow_reads_its_height():
    codes = np.arange(CODES)
    bow = 1.5 * 4 * codes * (CELLS - codes) / CELLS ** 2
    figures = linearity(codes + bow)
    assert figures["inl_lsb"] == pytest.approx(1.5 * 4 * 31 * 32 / CELLS ** 2, rel=1e-9)


def test_row_slip_reads_its_missing_cells():
    figures = linearity(row_slip_cells().astype(float))
    assert figures["inl_lsb"] == pytest.approx(7, rel=1e-9)


def test_linearity_refuses_wrong_length_and_falling_magnitude():
    with pytest.raises(MeasureError):
        linearity(np.arange(CODES - 1))
    with pytest.raises(MeasureError):
        linearity(np.arange(CODES)[::-1])

# ----------------------------------------------------------------------------
# Per-path tables
# ----------------------------------------------------------------------------

def carriers_of(table, amplitude=0.6, phase=0.3):
    return {code: amplitude * np.exp(1j * phase) * table[code] for code in CARRIER_CODES}


def test_linear_array_gives_a_straight_table():
    codes = np.arange(CODES)
    table = transfer(2e-9 + 200e-6 * codes, carriers_of(codes / CELLS))
    assert table == pytest.approx(codes / CELLS, rel=1e-9, abs=1e-12)


def test_table_meets_the_carrier_in_gain_and_phase_at_each_sampled_code():
    truth = bowed_table()
    table = transfer(200e-6 * np.arange(CODES), carriers_of(truth))
    for code in CARRIER_CODES:
        assert table[code] == pytest.approx(truth[code], rel=1e-9)

    # the turn of phase with code reaches the table with its sign
    assert np.degrees(np.angle(table[16])) == pytest.approx(np.degrees(np.angle(truth[16])), abs=1e-9)
    assert np.degrees(np.angle(table[16])) < -0.5


def test_table_between_sampled_codes_is_not_a_line_through_two():
    codes = np.arange(CODES)
    truth = codes / CELLS * 10 ** (0.3 * np.sin(np.pi * codes / (1.5 * CELLS)) ** 2 / 20)
    table = transfer(200e-6 * codes, carriers_of(truth))
    inl = linearity(np.abs(table))["inl_lsb"]
    assert inl == pytest.approx(linearity(truth)["inl_lsb"], rel=0.03)
    assert inl > 0.4

    # A correction linear in code through 32 and 63 gives 32 (1 - 10^(-g/20)), near zero here.
    gain = top_gain_db(table, {32: None, CELLS: None})
    assert abs(32 * (1 - 10 ** (-gain / 20))) < 0.05


def test_row_slip_in_the_currents_reaches_the_table():
    codes = np.arange(CODES)
    table = transfer(200e-6 * row_slip_cells(), carriers_of(codes / CELLS))
    assert linearity(np.abs(table))["inl_lsb"] == pytest.approx(7, rel=1e-6)


def test_transfer_refuses_missing_codes_and_flat_currents():
    carriers = carriers_of(np.arange(CODES) / CELLS)
    short = dict(carriers)
    del short[CELLS]
    with pytest.raises(MeasureError):
        transfer(200e-6 * np.arange(CODES), short)
    three = dict(carriers)
    del three[48]
    with pytest.raises(MeasureError):
        transfer(200e-6 * np.arange(CODES), three)
    with pytest.raises(MeasureError):
        transfer(np.zeros(CODES), carriers)

# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

def compression_points(truth, codes):
    linear = np.array([linear_carrier(truth, *key) for key in codes])
    measured = np.array([carrier(truth, *key) for key in codes])
    return linear, measured


def test_compression_fit_predicts_full_code_where_a_straight_line_does_not():
    truth = known_model(gain_db=(0.2, -4.0), phase_deg=(0.5, 3.0))
    knee = truth["compression"].knee
    fit = fit_compression(*compression_points(truth, COMPRESSION_CODES), knee)

    full = abs(linear_carrier(truth, *FULL_CODE))
    assert 1.38 < full / knee < 1.44
    assert fit.decibels(full) == pytest.approx(truth["compression"].decibels(full), abs=1e-9)
    assert abs(fit(full)) < 0.97

    # a straight line in amplitude through the two held points
    linear, measured = compression_points(truth, COMPRESSION_CODES)
    gains = 20 * np.log10(np.abs(measured / linear))
    slope, offset = np.polyfit(np.abs(linear), gains, 1)
    assert abs(offset + slope * full - truth["compression"].decibels(full)) > 0.05


def test_compression_fit_refuses_to_extrapolate_past_ten_percent():
    truth = known_model()
    linear, measured = compression_points(truth, COMPRESSION_CODES)
    fit = fit_compression(linear, measured, truth["compression"].knee)
    largest = np.max(np.abs(linear))
    assert fit.limit == pytest.approx((1 + EXTRAPOLATION) * largest)
    fit(0.999 * fit.limit)
    with pytest.raises(MeasureError, match="refuses"):
        fit(1.001 * fit.limit)


def test_full_code_is_refused_from_a_fit_on_codes_far_below_it():
    truth = known_model()
    fit = fit_compression(*compression_points(truth, [(CELLS, 20, True), (CELLS, 32, True)]),
                          truth["compression"].knee)
    model = dict(truth, compression=fit)
    carrier(model, CELLS, 32)
    with pytest.raises(MeasureError, match="refuses"):
        carrier(model, *FULL_CODE)


def test_compression_fit_refuses_points_at_the_knee_and_too_few_points():
    truth = known_model()
    knee = truth["compression"].knee
    linear, measured = compression_points(truth, COMPRESSION_CODES)
    with pytest.raises(MeasureError):
        fit_compression(linear[:1], measured[:1], knee)
    with pytest.raises(MeasureError):
        fit_compression([linear[0], linear[0]], [measured[0], measured[0]], knee)
    with pytest.raises(MeasureError):
        fit_compression(*compression_points(truth, [I_AXIS, (CELLS, 56, True)]), knee)


def test_compression_is_one_up_to_the_knee():
    compression = Compression(0.6, 1.0, [-1.0, -2.0], [3.0, 1.0])
    assert compression(0.3) == 1
    assert compression(0.6) == 1
    assert compression.decibels(0.66) == pytest.approx(-1.0 * 0.1 - 2.0 * 0.01)
    assert np.degrees(np.angle(compression(0.66))) == pytest.approx(3.0 * 0.1 + 1.0 * 0.01)

# ----------------------------------------------------------------------------
# Range ratio
# ----------------------------------------------------------------------------

def test_range_ratio_is_the_carrier_ratio_below_the_knee():
    ratio = range_ratio(0.6 + 0.1j, (0.6 + 0.1j) * 0.25 * np.exp(0.01j), 0.6, identity_compression(0.6, 1.0))
    assert ratio == pytest.approx(0.25 * np.exp(0.01j))


def test_range_ratio_is_solved_through_the_compression():
    compression = Compression(0.5, 1.0, [-1.5, 0.0], [2.0, 0.0])
    amplitude = 0.6
    full = compression(amplitude) * amplitude
    low = compression(0.25 * amplitude) * 0.25 * amplitude
    assert abs(low / full) > 0.25 * 1.01
    assert range_ratio(full, low, amplitude, compression) == pytest.approx(0.25, rel=1e-9)

# ----------------------------------------------------------------------------
# The whole fit against a known transmitter
# ----------------------------------------------------------------------------

def transmitter_carriers(truth):
    return {key: carrier(truth, *key) for key in [I_AXIS, Q_AXIS] + COMPRESSION_CODES}


def test_fit_predicts_full_code_in_both_ranges():
    truth = known_model()
    array_full = 0.58 * np.exp(0.2j)
    array_low = array_full * truth["range_ratio"] * np.exp(1j * np.radians(truth["range_phase_deg"]))
    model = fitted_model(truth["transfer_i"], truth["transfer_q"], transmitter_carriers(truth),
                         (array_full, array_low))
    for key in (FULL_CODE, LOW_CODE, (-CELLS, 50, True), (40, -CELLS, True)):
        assert carrier(model, *key) == pytest.approx(carrier(truth, *key), rel=1e-9)
    assert model["quadrature_error_deg"] == pytest.approx(1.2)
    assert model["range_ratio"] == pytest.approx(0.24)


def test_fit_refuses_a_carrier_at_full_code():
    truth = known_model()
    carriers = transmitter_carriers(truth)
    carriers[FULL_CODE] = carrier(truth, *FULL_CODE)
    with pytest.raises(MeasureError, match="never read"):
        fitted_model(truth["transfer_i"], truth["transfer_q"], carriers, (1.0, 0.25))


def test_fit_names_a_missing_axis():
    truth = known_model()
    carriers = transmitter_carriers(truth)
    del carriers[Q_AXIS]
    with pytest.raises(MeasureError, match=r"\(0,63\) full range"):
        fitted_model(truth["transfer_i"], truth["transfer_q"], carriers, (1.0, 0.25))


def test_axis_phasors_give_gain_phase_and_quadrature():
    i_axis = 0.8 * np.exp(1j * 0.2)
    model = path_model(np.ones(CODES), np.ones(CODES), i_axis, 1j * i_axis * 1.1 * np.exp(1j * np.radians(2.0)))
    assert model["amplitude_i"] == pytest.approx(0.8)
    assert model["amplitude_q"] == pytest.approx(0.88)
    assert model["phase_i_deg"] == pytest.approx(np.degrees(0.2))
    assert model["quadrature_error_deg"] == pytest.approx(2.0)
    swapped = path_model(np.ones(CODES), np.ones(CODES), i_axis, -1j * i_axis)
    assert abs(swapped["quadrature_error_deg"]) == pytest.approx(180.0)


# ----------------------------------------------------------------------------
# Array carrier waveforms
# ----------------------------------------------------------------------------

LEVELS = {16: 0.15 * np.exp(-0.02j), 32: 0.31 * np.exp(-0.01j), 48: 0.47 * np.exp(-0.004j), CELLS: 0.62}


def test_i_carriers_read_every_hold(tmp_path):
    carriers = i_carriers(read_wave(write_wave(tmp_path / "array_carrier.txt", i_wave(LEVELS))))
    assert sorted(carriers) == CARRIER_CODES
    for code, level in LEVELS.items():
        assert carriers[code] / carriers[CELLS] == pytest.approx(level / LEVELS[CELLS], rel=1e-3, abs=1e-4)


def test_q_carriers_read_the_low_range_hold(tmp_path):
    carriers, low = q_carriers(read_wave(write_wave(tmp_path / "array_carrier.txt", q_wave(LEVELS, 0.155))))
    assert abs(low / carriers[CELLS]) == pytest.approx(0.155 / 0.62, rel=1e-3)
    assert abs(carriers[16]) == pytest.approx(0.15, rel=1e-3)


def test_short_low_range_hold_is_refused(tmp_path):
    wave = q_wave(LEVELS, 0.155, holds=Q_HOLDS[:-1] + [8])
    with pytest.raises(MeasureError, match="not 12 carrier periods"):
        q_carriers(read_wave(write_wave(tmp_path / "array_carrier.txt", wave)))


def test_an_extra_hold_is_refused(tmp_path):
    with pytest.raises(MeasureError):
        i_carriers(read_wave(write_wave(tmp_path / "array_carrier.txt", q_wave(LEVELS, 0.155))))


def test_truncated_carrier_waveform_is_refused(tmp_path):
    wave = i_wave(LEVELS)
    keep = wave[:, 0] < wave[-1, 0] - 3 * PERIOD
    with pytest.raises(MeasureError):
        i_carriers(read_wave(write_wave(tmp_path / "array_carrier.txt", wave[keep])))


def test_unsettled_hold_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="not settled"):
        i_carriers(read_wave(write_wave(tmp_path / "array_carrier.txt", i_wave(LEVELS, drift=0.06))))

# ----------------------------------------------------------------------------
# Decks against the measurement
# ----------------------------------------------------------------------------

DECK_PARAMETER = re.compile(r"\b(seg\d)_([iqrh])\s*=\s*(-?\d+)")


@pytest.mark.parametrize("bench", ["tx_model"])
def test_model_decks_hold_what_the_measurement_expects(bench):
    text = (ROOT / "benches" / f"{bench}.spice").read_text()
    values = {f"{segment}_{name}": int(value) for segment, name, value in DECK_PARAMETER.findall(text)}
    expected = rf.BENCHES[bench]
    deck = [((values[f"seg{k}_i"], values[f"seg{k}_q"], bool(values[f"seg{k}_r"])), 4 * values[f"seg{k}_h"])
            for k in range(1, len(expected) + 1)]
    assert deck == expected
    total = "+".join(f"seg{k}_h" for k in range(1, len(expected) + 1))
    assert f"t_stop = {{t_capture + ({total})*t_code + 1n}}" in text


def test_tx_model_holds_full_code_once_beside_the_codes_of_the_fit():
    codes = rf.bench_codes("tx_model")
    assert codes.count(FULL_CODE) == 1
    assert sorted(codes) == sorted(COMPRESSION_CODES + [I_AXIS, Q_AXIS, FULL_CODE, LOW_CODE])

# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------

def ideal_model(**changes):
    codes = np.arange(CODES) / CELLS
    model = {"transfer_i": codes, "transfer_q": codes, "amplitude_i": 0.5, "amplitude_q": 0.5, "phase_i_deg": 0.0,
             "quadrature_error_deg": 0.0, "range_ratio": 0.25, "range_phase_deg": 0.0, "leakage_re": 0.0,
             "leakage_im": 0.0, "compression": identity_compression(0.5, 1.0)}
    model.update(changes)
    return model


@needs_icarus
def test_model_sums_two_phasors_a_quarter_period_apart(tmp_path):
    write_table(tmp_path / "table.txt", ideal_model(amplitude_q=0.25))
    codes = [(63, 0, True), (0, 63, True), (63, 63, True), (-63, 63, True), (-63, -63, True), (63, 63, False),
             (32, 0, True), (0, 0, True)]
    carriers = run_model(tmp_path / "table.txt", codes, tmp_path / "run")
    expected = [0.5, 0.25j, 0.5 + 0.25j, -0.5 + 0.25j, -0.5 - 0.25j, 0.25 * (0.5 + 0.25j), 0.5 * 32 / 63, 0]
    assert carriers == pytest.approx(np.array(expected), abs=1e-9)


@needs_icarus
def test_model_in_icarus_equals_the_python_model(tmp_path):
    truth = known_model()
    truth["compression"] = Compression(truth["compression"].knee, 1.0, [-0.3, -1.2], [1.5, 2.0])
    write_table(tmp_path / "table.txt", truth)
    codes = [FULL_CODE, LOW_CODE, (-CELLS, 44, True), (17, -CELLS, True), (5, 0, True), (0, -40, False)]
    carriers = run_model(tmp_path / "table.txt", codes, tmp_path / "run")
    assert carriers == pytest.approx(np.array([carrier(truth, *key) for key in codes]), rel=1e-7)
    assert abs(carriers[0]) < abs(linear_carrier(truth, *FULL_CODE)) * 0.99


@needs_icarus
def test_model_in_icarus_refuses_past_the_compression_limit(tmp_path):
    write_table(tmp_path / "table.txt", ideal_model(compression=identity_compression(0.5, 0.6)))
    run_model(tmp_path / "table.txt", [(63, 0, True), (63, 63, False)], tmp_path / "run")
    with pytest.raises(MeasureError, match="compression fit's limit"):
        run_model(tmp_path / "table.txt", [(63, 63, True)], tmp_path / "run")


@needs_icarus
def test_negative_zero_is_zero_in_the_model(tmp_path):
    write_table(tmp_path / "table.txt", ideal_model(leakage_re=1e-3))
    carriers = run_model(tmp_path / "table.txt", [(0, 0, True)], tmp_path / "run")
    assert carriers[0] == pytest.approx(1e-3)


@needs_icarus
def test_model_refuses_a_short_table(tmp_path):
    write_table(tmp_path / "table.txt", ideal_model())
    lines = (tmp_path / "table.txt").read_text().splitlines()
    (tmp_path / "table.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError):
        run_model(tmp_path / "table.txt", [(63, 0, True)], tmp_path / "run")


def test_table_holds_every_entry_once(tmp_path):
    write_table(tmp_path / "table.txt", known_model())
    names = [" ".join(line.split()[:2]) for line in (tmp_path / "table.txt").read_text().splitlines()]
    assert len(names) == len(set(names)) == TABLE_ENTRIES
    assert f"localparam int  ENTRIES  = 4 * (CELLS + 1) + {len(SCALARS)} + 2 * TERMS;" in \
        (ROOT / "model" / "hydrac_model.sv").read_text()


def test_write_table_refuses_missing_entries(tmp_path):
    model = ideal_model()
    del model[SCALARS[0]]
    with pytest.raises(KeyError):
        write_table(tmp_path / "table.txt", model)
    with pytest.raises(MeasureError):
        write_table(tmp_path / "table.txt", ideal_model(transfer_i=np.arange(CODES - 1) / CELLS))
    with pytest.raises(MeasureError):
        write_table(tmp_path / "table.txt", ideal_model(range_ratio=np.nan))


def test_inl_model_copies_i_and_never_compresses_the_axis():
    table = bowed_table()
    model = inl_model(table, 0.6 * np.exp(0.4j))
    for code in (1, 32, CELLS):
        assert carrier(model, code, 0) == pytest.approx(0.6 * np.exp(0.4j) * table[code])


def test_model_output_must_answer_every_code():
    codes = [(63, 0, True), (0, 63, True)]
    good = "63 0 1 5.0e-01 0.0e+00 3.9\n0 63 1 0.0e+00 5.0e-01 3.9\ncodes = 2\n"
    assert parse_model_output(good, codes) == pytest.approx(np.array([0.5, 0.5j]))
    with pytest.raises(MeasureError):
        parse_model_output(good.replace("codes = 2", "codes = 1"), codes)
    with pytest.raises(MeasureError):
        parse_model_output("63 0 1 5.0e-01 0.0e+00 3.9\ncodes = 1\n", codes)
    with pytest.raises(MeasureError):
        parse_model_output(good.replace("0 63 1", "63 0 1"), codes)
    with pytest.raises(MeasureError):
        parse_model_output(good.replace("5.0e-01 0.0e+00", "nan? 0.0e+00"), codes)

# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

def test_agreement_is_the_absolute_difference_in_both_orders():
    assert agreement(1.0, 0.9)["agreement_db"] == pytest.approx(20 * np.log10(1 / 0.9))
    assert agreement(0.9, 1.0)["agreement_db"] == pytest.approx(20 * np.log10(1 / 0.9))
    assert agreement(2.0, 1.0)["agreement_db"] == pytest.approx(6.0206, abs=1e-4)
    assert agreement(0.25, 0.2, prefix="low_")["low_agreement_db"] == pytest.approx(20 * np.log10(1.25))
