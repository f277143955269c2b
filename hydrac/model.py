# ============================================================================
# model.py  Model tables from block runs, and the model's figures
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from hydrac import array_codes, rf
from hydrac.segments import PERIOD, Segment, describe, find_segments
from hydrac.spice import ROOT, simulate
from hydrac.wave import MeasureError, run_command

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

CELLS = 63
CODES = CELLS + 1

# Holds of array_carrier and array_carrier_q, in carrier periods. The first
# holds 8 periods of pulses with every cell off and 12 after the first
# code turns on.
CARRIER_CODES   = [16, 32, 48, CELLS]
TURN_ON_PERIODS = 20
CARRIER_PERIODS = 8
LOW_PERIODS     = 12
I_HOLDS         = [TURN_ON_PERIODS] + [CARRIER_PERIODS] * (len(CARRIER_CODES) - 1)
Q_HOLDS         = I_HOLDS + [LOW_PERIODS]

# Hold starts are snapped to whole periods, so a hold may differ from its
# length by the snap alone.
HOLD_TOL = 0.01

# The hold staircase is in volts per hold, as array_codes' code staircase.
STEP_MARGIN = 0.02

# The compression fit refuses amplitudes more than this far past the
# largest linear amplitude that it holds.
EXTRAPOLATION = 0.10

# Two-path codes of tx_model that the compression is fitted on
COMPRESSION_CODES = [(CELLS, 44, True), (CELLS, 56, True)]
I_AXIS            = (CELLS, 0, True)
Q_AXIS            = (0, CELLS, True)
FULL_CODE         = (CELLS, CELLS, True)
LOW_CODE          = (CELLS, CELLS, False)

# A leak of -63.5 dBc (tx_modes at slow_cold, the worst of the corners) is
# 6.7e-4 of full code, so even in phase it moves full code by
# 20 log10(1 + 6.7e-4) = 0.0058 dB. The model therefore holds no leakage
# and the model benches run no (0,0) segment.
LEAKAGE = 0j

# Design ratio of the I-axis table of model_inl, which holds no low-range
# code and reaches none
NOMINAL_RANGE_RATIO = 0.25

DECKS = {
    "array_codes":     ("benches/array_codes.spice",     "array_codes.txt"),
    "array_carrier":   ("benches/array_carrier.spice",   "array_carrier.txt"),
    "array_carrier_q": ("benches/array_carrier_q.spice", "array_carrier.txt"),
    "tx_model":        ("benches/tx_model.spice",        "wave.txt"),
}

MODEL_SOURCES = ["model/hydrac_model.sv", "model/hydrac_model_sweep.sv"]

SCALARS = ["amplitude_i", "amplitude_q", "phase_i_deg", "quadrature_error_deg", "range_ratio", "range_phase_deg",
           "leakage_re", "leakage_im", "compression_knee", "compression_limit"]
COMPRESSION_TERMS = 2
TABLE_ENTRIES = 4 * CODES + len(SCALARS) + 2 * COMPRESSION_TERMS

USAGE = "usage: python3 -m hydrac.model inl|agreement [FOLDER]"


def run_deck(bench, folder):
    deck, wave_name = DECKS[bench]
    return simulate(bench, deck, wave_name, folder)

# ----------------------------------------------------------------------------
# Array carriers at a few codes
# ----------------------------------------------------------------------------

def hold_starts(wave, lengths):
    """Start times of the holds of an array carrier deck, from its staircase, checked against their lengths."""
    time, level = wave.time, wave["step"]
    holds = len(lengths)
    if abs(level[0]) > STEP_MARGIN:
        raise MeasureError(f"{wave.path}: the hold staircase starts at {level[0]:g}, not at hold 0")

    starts = [time[0]]
    for hold in range(holds - 1):
        above = np.flatnonzero(level > hold + STEP_MARGIN)
        if above.size == 0:
            raise MeasureError(f"{wave.path}: the hold staircase stops at hold {hold}, so there are fewer than "
                               f"{holds} holds (truncated waveform?)")
        starts.append(time[above[0] - 1])
    if abs(level[-1] - (holds - 1)) > STEP_MARGIN:
        raise MeasureError(f"{wave.path}: the hold staircase ends at {level[-1]:g}, not at hold {holds - 1}")

    # time steps straddle each edge, so the starts are snapped to whole periods
    starts = np.round(np.array(starts) / PERIOD) * PERIOD
    bounds = np.append(starts, time[-1])
    for hold, (length, periods) in enumerate(zip(np.diff(bounds), lengths)):
        if abs(length - periods * PERIOD) > HOLD_TOL * periods * PERIOD:
            raise MeasureError(f"{wave.path}: hold {hold} lasts {length * 1e9:.3f} ns, not {periods} carrier "
                               f"periods (truncated waveform?)")
    return starts


def hold_phasors(wave, keys, lengths):
    """Settled carrier of each hold, in hold order."""
    wave.require(["time", "rf", "step"])
    return [rf.settled_phasor(wave, Segment(capture=start, code_i=key[0], code_q=key[1], full=key[2], hold=periods))
            for start, key, periods in zip(hold_starts(wave, lengths), keys, lengths)]


def i_carriers(wave):
    """Carriers of the I array at CARRIER_CODES, {code: phasor}."""
    keys = [(code, 0, True) for code in CARRIER_CODES]
    return dict(zip(CARRIER_CODES, hold_phasors(wave, keys, I_HOLDS)))


def q_carriers(wave):
    """Carriers of the Q array at CARRIER_CODES, {code: phasor}, and its carrier at 63 in low range."""
    keys = [(0, code, True) for code in CARRIER_CODES] + [(0, CELLS, False)]
    phasors = hold_phasors(wave, keys, Q_HOLDS)
    return dict(zip(CARRIER_CODES, phasors)), phasors[-1]

# ----------------------------------------------------------------------------
# Per-path tables T(k)
# ----------------------------------------------------------------------------

def static_shape(currents):
    """Static current over magnitudes 0 to 63, 0 at code 0 and 1 at 63."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,):
        raise MeasureError(f"expected {CODES} code currents, got {currents.size}")
    span = currents[-1] - currents[0]
    if not span > 0:
        raise MeasureError("the current at the top code is not above the current at code 0")
    return (currents - currents[0]) / span


def correction(shape, carriers):
    """Complex carrier over static shape at the sampled codes, 1 at 63."""
    codes = sorted(carriers)
    if CELLS not in codes or len(codes) < 4 or codes[0] < 1:
        raise MeasureError(f"the carrier table needs code {CELLS} and at least three other codes above 0, "
                           f"got {codes}")
    top = carriers[CELLS]
    if not abs(top) > 0:
        raise MeasureError(f"the carrier at code {CELLS} is zero")
    ratios = []
    for code in codes:
        if not shape[code] > 0:
            raise MeasureError(f"the static current at code {code} is not above code 0, so the carrier there "
                               f"cannot correct it")
        ratios.append(carriers[code] / top / shape[code])
    return np.array(codes), np.array(ratios)


def interpolate_correction(codes, ratios):
    """The correction at every code, in dB and degrees.

    Between the sampled codes it is a shape-preserving piecewise cubic in code,
    fitted to gain and phase apart. Below the lowest sampled code it goes
    on as a line with the cubic's slope there, because a cubic run
    past its end swings on codes whose current is small.
    """
    gain = 20 * np.log10(np.abs(ratios))
    phase = np.degrees(np.unwrap(np.angle(ratios)))
    every = np.arange(CODES, dtype=float)
    result = []
    for values in (gain, phase):
        curve = PchipInterpolator(codes, values, extrapolate=False)
        slope = curve.derivative()(codes[0])
        inside = curve(np.clip(every, codes[0], codes[-1]))
        below = every < codes[0]
        inside[below] = values[0] + slope * (every[below] - codes[0])
        result.append(inside)
    return result


def transfer(currents, carriers):
    """Complex per-path table over magnitudes 0 to 63, 1 at 63.

    The static code currents give the shape. The carrier at the sampled
    codes corrects it, in gain and phase, for what the static run cannot
    see: the tails' kick on their own vbias and the pulse line's delay.
    """
    shape = static_shape(currents)
    codes, ratios = correction(shape, carriers)
    gain_db, phase_deg = interpolate_correction(codes, ratios)
    table = shape * 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))
    table[CELLS] = 1.0
    return table


def top_gain_db(table, carriers):
    """Carrier per code at the top code over that at the lowest sampled code, in dB.

    It is positive where the carrier per code rises with code and negative
    where the top codes compress.
    """
    lowest = min(carriers)
    return rf.decibels("top code gain", lowest * abs(table[CELLS]), CELLS * abs(table[lowest]))

# ----------------------------------------------------------------------------
# Shared drain compression C(|P_lin|)
# ----------------------------------------------------------------------------

class Compression:
    """C(a) = 10^(g(x)/20) exp(j p(x)) with x = a / knee - 1 above the knee, and 1 below it.

    g and p are polynomials in x without a constant term, so that C meets 1
    at the knee, the larger of the two axis amplitudes. Beyond
    (1 + EXTRAPOLATION) times the largest amplitude that the fit holds, C
    refuses to answer.
    """

    def __init__(self, knee, limit, gain_db, phase_deg):
        self.knee = float(knee)
        self.limit = float(limit)
        self.gain_db = np.asarray(gain_db, dtype=float)
        self.phase_deg = np.asarray(phase_deg, dtype=float)

    def excess(self, amplitude):
        return max(amplitude / self.knee - 1, 0.0)

    def __call__(self, amplitude):
        amplitude = float(amplitude)
        if amplitude > self.limit:
            raise MeasureError(f"the compression fit holds amplitudes up to {self.limit / (1 + EXTRAPOLATION):.4f} V "
                               f"and refuses {amplitude:.4f} V, more than {EXTRAPOLATION:.0%} past them")
        powers = self.excess(amplitude) ** np.arange(1, COMPRESSION_TERMS + 1)
        gain = float(powers @ self.gain_db)
        phase = float(powers @ self.phase_deg)
        return 10 ** (gain / 20) * np.exp(1j * np.radians(phase))

    def decibels(self, amplitude):
        return float(20 * np.log10(abs(self(amplitude))))


def fit_compression(linear, measured, knee):
    """Fit C on two-path carriers: measured = C(|linear|) linear at each point.

    Each point must lie above the knee, and the points must hold at least
    COMPRESSION_TERMS distinct amplitudes, so that the fit is never a line
    through one ratio.
    """
    linear = np.asarray(linear, dtype=complex)
    measured = np.asarray(measured, dtype=complex)
    if linear.shape != measured.shape or linear.size < COMPRESSION_TERMS:
        raise MeasureError(f"the compression fit needs at least {COMPRESSION_TERMS} two-path carriers")
    if not knee > 0:
        raise MeasureError("the compression knee (the larger axis amplitude) is not above zero")
    excess = np.abs(linear) / knee - 1
    if not np.all(excess > 0):
        raise MeasureError(f"a two-path carrier lies at {np.min(np.abs(linear)) / knee:.3f} times the axis "
                           f"amplitude, not above it, so it cannot place the compression")
    if np.unique(np.round(excess, 6)).size < COMPRESSION_TERMS:
        raise MeasureError("the two-path carriers hold too few distinct amplitudes for the compression fit")

    ratio = measured / linear
    basis = excess[:, None] ** np.arange(1, COMPRESSION_TERMS + 1)[None, :]
    gain, *_ = np.linalg.lstsq(basis, 20 * np.log10(np.abs(ratio)), rcond=None)
    phase, *_ = np.linalg.lstsq(basis, np.degrees(np.angle(ratio)), rcond=None)
    limit = (1 + EXTRAPOLATION) * float(np.max(np.abs(linear)))
    return Compression(knee, limit, gain, phase)


def identity_compression(knee, limit):
    return Compression(knee, limit, np.zeros(COMPRESSION_TERMS), np.zeros(COMPRESSION_TERMS))


def range_ratio(full, low, amplitude, compression, steps=20):
    """R from a path's carrier at 63 in both ranges, solved through C.

    full and low are one path's carriers at code 63 in an array run, and
    amplitude is that path's linear amplitude in the transmitter.
    low / full = C(|R| amplitude) R / C(amplitude), solved by iteration.
    """
    if not (abs(full) > 0 and abs(low) > 0):
        raise MeasureError("the range ratio needs a carrier at code 63 in both ranges")
    measured = low / full * compression(amplitude)
    ratio = measured
    for _ in range(steps):
        ratio = measured / compression(abs(ratio) * amplitude)
    if abs(measured / compression(abs(ratio) * amplitude) - ratio) > 1e-9 * abs(ratio):
        raise MeasureError("the range ratio does not converge through the compression")
    return ratio

# ----------------------------------------------------------------------------
# The model in Python, for the fit and for checks
# ----------------------------------------------------------------------------

def linear_carrier(model, code_i, code_q, full=True):
    """P_lin = R (s_I A_I T_I(|I|) exp(j theta) + s_Q A_Q T_Q(|Q|) exp(j (theta + 90 deg + phi)))."""
    in_phase = model["amplitude_i"] * np.exp(1j * np.radians(model["phase_i_deg"]))
    quadrature = model["amplitude_q"] * np.exp(1j * np.radians(model["phase_i_deg"] + 90
                                                                + model["quadrature_error_deg"]))
    scale = 1.0 if full else model["range_ratio"] * np.exp(1j * np.radians(model["range_phase_deg"]))
    return scale * (np.sign(code_i) * in_phase * model["transfer_i"][abs(code_i)]
                    + np.sign(code_q) * quadrature * model["transfer_q"][abs(code_q)])


def carrier(model, code_i, code_q, full=True):
    """P = L + C(|P_lin|) P_lin."""
    linear = linear_carrier(model, code_i, code_q, full)
    return complex(model["leakage_re"], model["leakage_im"]) + model["compression"](abs(linear)) * linear


def path_model(transfer_i, transfer_q, i_axis, q_axis):
    """Path gains and phases from the transmitter's axis carriers, which sit at or below the knee."""
    return {
        "transfer_i":           np.asarray(transfer_i, dtype=complex),
        "transfer_q":           np.asarray(transfer_q, dtype=complex),
        "amplitude_i":          abs(i_axis),
        "amplitude_q":          abs(q_axis),
        "phase_i_deg":          float(np.degrees(np.angle(i_axis))),
        "quadrature_error_deg": float(np.degrees(np.angle(q_axis / (1j * i_axis)))),
        "range_ratio":          1.0,
        "range_phase_deg":      0.0,
        "leakage_re":           LEAKAGE.real,
        "leakage_im":           LEAKAGE.imag,
    }


def fitted_model(transfer_i, transfer_q, carriers, low_ratio):
    """The whole model from the tables, the transmitter's carriers and a path's array carriers in both ranges.

    carriers maps tx_model's codes to their phasors, low_ratio holds the Q
    array's carrier at 63 in full and in low range.
    """
    for key in [I_AXIS, Q_AXIS] + COMPRESSION_CODES:
        if key not in carriers:
            raise MeasureError(f"the model fit has no carrier at {describe(key)}")
    if FULL_CODE in carriers or LOW_CODE in carriers:
        raise MeasureError("the model fit was handed a carrier at (63,63), which it must predict, never read")

    model = path_model(transfer_i, transfer_q, carriers[I_AXIS], carriers[Q_AXIS])
    knee = max(model["amplitude_i"], model["amplitude_q"])
    linear = [linear_carrier(model, *key) for key in COMPRESSION_CODES]
    model["compression"] = fit_compression(linear, [carriers[key] for key in COMPRESSION_CODES], knee)

    full, low = low_ratio
    ratio = range_ratio(full, low, model["amplitude_q"], model["compression"])
    model["range_ratio"] = abs(ratio)
    model["range_phase_deg"] = float(np.degrees(np.angle(ratio)))
    return model


def inl_model(transfer_i, i_top):
    """Model for the I axis alone, from the I array's carrier at 63.

    Q copies I, and C is one up to twice the axis amplitude, because no code
    on the I axis reaches a second path or the knee.
    """
    model = path_model(transfer_i, transfer_i, i_top, 1j * i_top)
    model["range_ratio"] = NOMINAL_RANGE_RATIO
    model["compression"] = identity_compression(abs(i_top), 2 * abs(i_top))
    return model

# ----------------------------------------------------------------------------
# Table file
# ----------------------------------------------------------------------------

def write_table(path, model):
    lines = []
    for name in ("transfer_i", "transfer_q"):
        table = np.asarray(model[name], dtype=complex)
        if table.shape != (CODES,) or not np.all(np.isfinite(table)):
            raise MeasureError(f"{name} must hold {CODES} finite values")
        lines += [f"{name}_re {code} {value.real:.9e}" for code, value in enumerate(table)]
        lines += [f"{name}_im {code} {value.imag:.9e}" for code, value in enumerate(table)]

    compression = model["compression"]
    scalars = {name: model[name] for name in SCALARS[:-2]}
    scalars["compression_knee"] = compression.knee
    scalars["compression_limit"] = compression.limit
    for name in SCALARS:
        value = float(scalars[name])
        if not np.isfinite(value):
            raise MeasureError(f"model entry {name} has no finite value")
        lines.append(f"{name} 0 {value:.9e}")
    for name, terms in (("compression_gain_db", compression.gain_db), ("compression_phase_deg", compression.phase_deg)):
        if terms.shape != (COMPRESSION_TERMS,) or not np.all(np.isfinite(terms)):
            raise MeasureError(f"{name} must hold {COMPRESSION_TERMS} finite terms")
        lines += [f"{name} {power} {value:.9e}" for power, value in enumerate(terms, start=1)]
    Path(path).write_text("\n".join(lines) + "\n")

# ----------------------------------------------------------------------------
# Model runs in Icarus
# ----------------------------------------------------------------------------

def run_model(table, codes, folder):
    """Model carriers for (code_i, code_q, full) triples, as complex volts at the balun output."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    code_file = folder / "model_codes.txt"
    code_file.write_text("".join(f"{code_i} {code_q} {int(bool(full))}\n" for code_i, code_q, full in codes))
    if Path(table).resolve() != (folder / "model_table.txt").resolve():
        shutil.copyfile(table, folder / "model_table.txt")

    # The sweep opens model_table.txt and model_codes.txt in its own folder.
    image = folder / "hydrac_model_sweep.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "hydrac_model_sweep", "-o", str(image)] + sources,
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise MeasureError(f"iverilog could not compile the model:\n{compile_run.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "model_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasureError(f"the model run failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return parse_model_output(result.stdout, codes)


def parse_model_output(text, codes):
    rows = []
    count = None
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("codes = "):
            count = int(line.split("=")[1])
        elif len(fields) == 6:
            try:
                rows.append((int(fields[0]), int(fields[1]), int(fields[2]),
                             complex(float(fields[3]), float(fields[4]))))
            except ValueError:
                raise MeasureError(f"unreadable model line: {line}") from None
        elif line.strip() and not line.startswith("VCD"):
            raise MeasureError(f"unexpected model line: {line}")
    if count != len(codes) or len(rows) != len(codes):
        raise MeasureError(f"the model printed {len(rows)} carriers for {len(codes)} codes")
    for row, (code_i, code_q, full) in zip(rows, codes):
        if row[:3] != (code_i, code_q, int(bool(full))):
            raise MeasureError(f"the model answered code {row[:3]} for {(code_i, code_q, int(bool(full)))}")
    carriers = np.array([row[3] for row in rows])
    if not np.all(np.isfinite(carriers)):
        raise MeasureError("the model printed a carrier that is not finite")
    return carriers

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def linearity(magnitudes):
    """Magnitude INL and DNL over codes 0 to 63, against the line through the end points, in LSB of that line."""
    magnitudes = np.asarray(magnitudes, dtype=float)
    if magnitudes.shape != (CODES,):
        raise MeasureError(f"expected {CODES} magnitudes, got {magnitudes.size}")
    lsb = (magnitudes[-1] - magnitudes[0]) / CELLS
    if not lsb > 0:
        raise MeasureError("the magnitude at code 63 is not above the magnitude at code 0")
    line = magnitudes[0] + lsb * np.arange(CODES)
    return {
        "inl_lsb": float(np.max(np.abs(magnitudes - line)) / lsb),
        "dnl_lsb": float(np.max(np.abs(np.diff(magnitudes) / lsb - 1))),
    }


def agreement(model, transistors, prefix=""):
    return {
        f"{prefix}agreement_db":   abs(rf.decibels("agreement", abs(model), abs(transistors))),
        f"{prefix}model_dbm":      rf.dbm("model carrier", model),
        f"{prefix}transistor_dbm": rf.dbm("transistor carrier", transistors),
    }


def check_figures(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} has no finite value")
    return figures

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def i_axis_codes():
    return [(code, 0, True) for code in range(CODES)]


def segment_carriers(wave, bench):
    """Settled carrier of each of the bench's codes, {code: phasor}."""
    segments = {segment.key: segment for segment in find_segments(wave, holds=rf.bench_holds(bench))}
    missing = [key for key in rf.bench_codes(bench) if key not in segments]
    if missing:
        raise MeasureError(f"{wave.path}: no segment at {', '.join(describe(key) for key in missing)}")
    return {key: rf.settled_phasor(wave, segments[key]) for key in rf.bench_codes(bench)}


def bench_inl(folder):
    currents = array_codes.wave_currents(run_deck("array_codes", folder))
    carriers = i_carriers(run_deck("array_carrier", folder))
    table = transfer(currents, carriers)

    table_path = Path(folder) / "model_table.txt"
    write_table(table_path, inl_model(table, carriers[CELLS]))
    magnitudes = np.abs(run_model(table_path, i_axis_codes(), Path(folder) / "model"))
    figures = linearity(magnitudes)
    figures["top_gain_db"] = top_gain_db(table, carriers)
    return check_figures(figures)


def bench_agreement(folder):
    currents = array_codes.wave_currents(run_deck("array_codes", folder))
    i_array = i_carriers(run_deck("array_carrier", folder))
    q_array, q_low = q_carriers(run_deck("array_carrier_q", folder))
    transfer_i = transfer(currents, i_array)
    transfer_q = transfer(currents, q_array)

    transmitter = segment_carriers(run_deck("tx_model", folder), "tx_model")
    fit = {key: value for key, value in transmitter.items() if key not in (FULL_CODE, LOW_CODE)}
    model = fitted_model(transfer_i, transfer_q, fit, (q_array[CELLS], q_low))

    table_path = Path(folder) / "model_table.txt"
    write_table(table_path, model)
    full_model, low_model = run_model(table_path, [FULL_CODE, LOW_CODE], Path(folder) / "model")

    figures = agreement(full_model, transmitter[FULL_CODE])
    figures.update(agreement(low_model, transmitter[LOW_CODE], prefix="low_"))
    figures["compression_db"] = model["compression"].decibels(abs(linear_carrier(model, CELLS, CELLS)))
    figures["range_ratio_db"] = float(20 * np.log10(model["range_ratio"]))
    figures["top_gain_i_db"] = top_gain_db(transfer_i, i_array)
    figures["top_gain_q_db"] = top_gain_db(transfer_q, q_array)
    return check_figures(figures)

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

BENCHES = {"inl": bench_inl, "agreement": bench_agreement}


def folder_of(arguments):
    if len(arguments) == 2:
        return Path(arguments[1])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    raise MeasureError("SIGNOFF_DIR is not set and no run folder was given")


def measure_command(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        raise MeasureError(f"expected a bench name and an optional run folder\n{USAGE}")
    return BENCHES[arguments[0]](folder_of(arguments))


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    return run_command(lambda: measure_command(arguments), arguments, USAGE)


if __name__ == "__main__":
    sys.exit(main())
