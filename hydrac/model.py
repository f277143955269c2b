# ============================================================================
# model.py  Model tables from block runs, and the model's figures
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from hydrac import array_codes, rf
from hydrac.segments import PERIOD, WINDOW_PERIODS, Segment, find_segments
from hydrac.wave import MeasureError, read_wave, run_command, take_option

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

ROOT  = Path(__file__).resolve().parents[1]
CELLS = 63
CODES = CELLS + 1

# Holds of array_carrier, in order, all in full range
CARRIER_CODES   = [32, 63]
CARRIER_PERIODS = 8

# One tail finger in four stays on in low range. The model benches hold no
# low-range code, to keep within the run-cost budget, so the model takes the
# design ratio. tx_modes measures the transistors' drop, about 12.4 dB
# against the ratio's 12.04 dB.
NOMINAL_RANGE_RATIO = 0.25
HOLD_TOL        = 0.01

# The hold staircase is in volts per hold, as array_codes' code staircase.
STEP_MARGIN = 0.02

DECKS = {
    "array_codes":      "benches/array_codes.spice",
    "array_carrier":    "benches/array_carrier.spice",
    "tx_superposition": "benches/tx_superposition.spice",
}
WAVES = {
    "array_codes":      "array_codes.txt",
    "array_carrier":    "array_carrier.txt",
    "tx_superposition": "wave.txt",
}

MODEL_SOURCES = ["model/hydrac_model.sv", "model/hydrac_model_sweep.sv"]

SCALARS = ["amplitude_i", "amplitude_q", "phase_i_deg", "quadrature_error_deg", "range_ratio",
           "leakage_re", "leakage_im"]

USAGE = ("usage: python3 -m hydrac.model inl|agreement [FOLDER]\n"
         "       python3 -m hydrac.model records FOLDER... [--plot OUT.png]")

# ----------------------------------------------------------------------------
# Decks through the sign-off header and netlist
# ----------------------------------------------------------------------------

INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)(.*)$", re.IGNORECASE)

# A co-simulation that fails to start leaves ngspice running with its
# outputs stuck, so its complaints void the run as an error does.
LOG_ERROR = re.compile(r"^\s*error|unable to open|mismatched XSPICE/co-simulator|simulation interrupted",
                       re.IGNORECASE)


def expand(deck, seen=()):
    """The deck's lines with every include of a project file written in place, and $ROOT filled in."""
    deck = Path(deck).resolve()
    if deck in seen:
        raise MeasureError(f"{deck} includes itself")
    lines = []
    for line in deck.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(2).strip("'\"").replace("$ROOT", str(ROOT)))
            target = target if target.is_absolute() else (deck.parent / target).resolve()
            if ROOT in target.parents:
                lines += expand(target, seen + (deck,))
                continue
            line = f"{match.group(1)}{target}{match.group(3)}"
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def compose(deck, header, netlist, cells=None):
    """The deck behind the corner header, the cell netlist and any kit cells, its project includes in place."""
    lines = expand(deck)
    includes = [f".include {header}", f".include {netlist}"] + ([f".include {cells}"] if cells else [])
    return "\n".join([lines[0]] + includes + lines[1:]) + "\n"


KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELL_NAME = re.compile(r"\bsky130_fd_sc_hd__\w+")
SUBCKT    = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def deck_files(deck):
    """The deck and every file that it includes, in the order read."""
    files, pending = [], [Path(deck).resolve()]
    while pending:
        path = pending.pop(0)
        if path in files:
            continue
        files.append(path)
        for line in path.read_text().splitlines():
            match = INCLUDE.match(line)
            if match and "$" not in match.group(2):
                target = Path(match.group(2).strip("'\""))
                pending.append(target if target.is_absolute() else (path.parent / target).resolve())
    return files


def kit_cells(deck, netlist):
    """Subcircuits of the kit's standard cells that the deck uses and the cell netlist lacks.

    The sign-off tool copies these into the netlist of a plain deck, but a
    command's netlist holds only its listed cells and what they use.
    """
    defined = set(SUBCKT.findall(Path(netlist).read_text()))
    wanted = set()
    for path in deck_files(deck):
        wanted |= set(CELL_NAME.findall(path.read_text()))
    wanted -= defined
    if not wanted:
        return ""

    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT_CELLS
    if not kit.is_file():
        raise MeasureError(f"{kit} does not exist, so the standard cells of the decks cannot be read")
    blocks = {}
    name = None
    for line in kit.read_text().splitlines():
        match = SUBCKT.match(line)
        if match:
            name = match.group(1)
            blocks[name] = []
        if name is not None:
            blocks[name].append(line)
            if line.lower().startswith(".ends"):
                name = None
    missing = sorted(wanted - set(blocks))
    if missing:
        raise MeasureError(f"{kit} has no subcircuit {', '.join(missing)}")
    return "\n".join("\n".join(blocks[cell]) for cell in sorted(wanted)) + "\n"


def spice_init():
    """The sign-off tool's run settings, with the project's own [spice] init lines."""
    with open(ROOT / "signoff" / "hydrac.toml", "rb") as handle:
        config = tomllib.load(handle)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
    return "\n".join(lines + list(config.get("spice", {}).get("init", []))) + "\n"


def signoff_files():
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set, so the blocks cannot be simulated "
                           "(run this as a sign-off command bench)")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise MeasureError(f"{path} does not exist")
    return header, netlist


def simulate(bench, folder):
    """Run one deck in its own folder and return its waveform."""
    header, netlist = signoff_files()
    folder = Path(folder) / bench
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice_init())
    cells = folder / "kit_cells.spice"
    cells.write_text(kit_cells(ROOT / DECKS[bench], netlist))
    deck = folder / f"{bench}.spice"
    deck.write_text(compose(ROOT / DECKS[bench], header, netlist, cells))
    wave = folder / WAVES[bench]
    if wave.exists():
        wave.unlink()

    with open(folder / f"{bench}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice stopped with exit code {result.returncode} on {bench} (see {folder}/{bench}.log)")
    complaint = next((line for line in (folder / f"{bench}.log").read_text().splitlines()
                      if LOG_ERROR.search(line)), None)
    if complaint:
        raise MeasureError(f"ngspice reported on {bench}: {complaint.strip()} (see {folder}/{bench}.log)")
    if not wave.exists():
        raise MeasureError(f"ngspice wrote no {wave.name} for {bench} (see {folder}/{bench}.log)")
    return read_wave(wave)

# ----------------------------------------------------------------------------
# Array carriers at a few codes
# ----------------------------------------------------------------------------

def hold_starts(wave, holds=len(CARRIER_CODES)):
    """Start times of the holds of array_carrier, from its staircase."""
    time, level = wave.time, wave["step"]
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
    for hold, length in enumerate(np.diff(bounds)):
        if abs(length - CARRIER_PERIODS * PERIOD) > HOLD_TOL * CARRIER_PERIODS * PERIOD:
            raise MeasureError(f"{wave.path}: hold {hold} lasts {length * 1e9:.3f} ns, not "
                               f"{CARRIER_PERIODS} carrier periods (truncated waveform?)")
    return starts


def array_carriers(wave):
    """Settled carrier phasors of the I array at the sampled codes, {code: phasor}."""
    wave.require(["time", "rf", "step"])
    return {code: rf.settled_phasor(wave, Segment(start, code, 0, True, CARRIER_PERIODS))
            for start, code in zip(hold_starts(wave), CARRIER_CODES)}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def transfer(currents, carriers):
    """Amplitude transfer over magnitudes 0 to 63, 1 at 63.

    The static code currents give the shape. The carrier at the sampled codes
    corrects it for what the static run cannot see, by a factor that is a
    straight line in code through the sampled codes (least squares beyond
    two). The correction is taken as linear because its causes, the drain
    swing and the kick of the tails on their own vbias, both grow with the
    number of cells that conduct.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,):
        raise MeasureError(f"expected {CODES} code currents, got {currents.size}")
    span = currents[-1] - currents[0]
    if not span > 0:
        raise MeasureError("the current at the top code is not above the current at code 0")
    shape = (currents - currents[0]) / span

    codes = sorted(carriers)
    if CELLS not in codes or len(codes) < 2 or codes[0] < 1:
        raise MeasureError(f"the carrier table needs code {CELLS} and at least one other code above 0")
    top = abs(carriers[CELLS])
    correction = []
    for code in codes:
        if not shape[code] > 0:
            raise MeasureError(f"the static current at code {code} is not above code 0, so the carrier there "
                               f"cannot correct it")
        correction.append(abs(carriers[code]) / top / shape[code])

    slope, offset = np.polyfit(codes, correction, 1)
    line = offset + slope * np.arange(CODES)
    return shape * line / line[CELLS]


def scalars_from_array(full):
    """Path scalars from the I array alone for the I-axis INL, in full range.

    Q is the I array's copy a quarter period on and the leakage is zero,
    because neither reaches a magnitude on the I axis. A leakage of -68 dBc
    (tx_modes) would move no code by a thousandth of an LSB.
    """
    top = full[CELLS]
    return {
        "amplitude_i":          abs(top),
        "amplitude_q":          abs(top),
        "phase_i_deg":          float(np.degrees(np.angle(top))),
        "quadrature_error_deg": 0.0,
        "range_ratio":          NOMINAL_RANGE_RATIO,
        "leakage_re":           0.0,
        "leakage_im":           0.0,
    }


def scalars_from_axes(i_axis, q_axis):
    """Path scalars from the transmitter at (63,0) and (0,63).

    The model benches run no (0,0) segment, to keep within the run-cost
    budget, so their tables carry no leakage. tx_modes measures it on the
    transistors, about -68 dBc, where it moves the full-code carrier by
    0.003 dB.
    """
    in_phase, quadrature = i_axis, q_axis
    return {
        "amplitude_i":          abs(in_phase),
        "amplitude_q":          abs(quadrature),
        "phase_i_deg":          float(np.degrees(np.angle(in_phase))),
        "quadrature_error_deg": float(np.degrees(np.angle(quadrature / (1j * in_phase)))),
        "range_ratio":          NOMINAL_RANGE_RATIO,
        "leakage_re":           0.0,
        "leakage_im":           0.0,
    }


def write_table(path, table, scalars):
    table = np.asarray(table, dtype=float)
    if table.shape != (CODES,) or not np.all(np.isfinite(table)):
        raise MeasureError(f"the transfer table must hold {CODES} finite values")
    lines = []
    for path_name in ("transfer_i", "transfer_q"):
        lines += [f"{path_name} {code} {value:.9e}" for code, value in enumerate(table)]
    for name in SCALARS:
        value = float(scalars[name])
        if not np.isfinite(value):
            raise MeasureError(f"model entry {name} has no finite value")
        lines.append(f"{name} 0 {value:.9e}")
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


def agreement(model, transistors):
    return {
        "agreement_db":   abs(rf.decibels("agreement", abs(model), abs(transistors))),
        "model_dbm":      rf.dbm("model carrier", model),
        "transistor_dbm": rf.dbm("transistor carrier", transistors),
    }


def top_gain_db(table, carriers):
    """Carrier per code at the top code over that at the lowest sampled code, in dB.

    It is positive where the carrier per code rises with code and negative
    where the top codes compress.
    """
    lowest = min(carriers)
    return rf.decibels("top code gain", lowest * table[CELLS], CELLS * table[lowest])


def check_figures(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} has no finite value")
    return figures

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def array_tables(folder):
    """The amplitude table from the static currents and the carriers, and the carriers themselves."""
    currents = array_codes.wave_currents(simulate("array_codes", folder))
    carriers = array_carriers(simulate("array_carrier", folder))
    return transfer(currents, carriers), carriers


def i_axis_codes():
    return [(code, 0, True) for code in range(CODES)]


def bench_inl(folder):
    table, full = array_tables(folder)
    table_path = Path(folder) / "model_table.txt"
    write_table(table_path, table, scalars_from_array(full))
    carriers = run_model(table_path, i_axis_codes(), Path(folder) / "model")
    figures = linearity(np.abs(carriers))
    figures["top_gain_db"] = top_gain_db(table, full)
    return check_figures(figures)


def bench_agreement(folder):
    table, _ = array_tables(folder)
    wave = simulate("tx_superposition", folder)
    segments = {segment.key: segment for segment in find_segments(wave, holds=rf.bench_holds("tx_superposition"))}
    keys = {"i_axis": (CELLS, 0, True), "q_axis": (0, CELLS, True), "full": (CELLS, CELLS, True)}
    missing = [key for key in keys.values() if key not in segments]
    if missing:
        raise MeasureError(f"{wave.path}: no segment at {', '.join(map(str, missing))}")
    carriers = {name: rf.settled_phasor(wave, segments[key]) for name, key in keys.items()}

    table_path = Path(folder) / "model_table.txt"
    write_table(table_path, table, scalars_from_axes(carriers["i_axis"], carriers["q_axis"]))
    model = run_model(table_path, [keys["full"]], Path(folder) / "model")[0]
    return check_figures(agreement(model, carriers["full"]))

# ----------------------------------------------------------------------------
# Records from the model: every code, every corner
# ----------------------------------------------------------------------------

def constellation_error(table_path, folder):
    """Largest distance of the model's constellation from the ideal grid that its four corners span, relative to full scale."""
    codes = [(code_i, code_q, True) for code_i in range(-CELLS, CODES) for code_q in range(-CELLS, CODES)]
    carriers = run_model(table_path, codes, folder).reshape(2 * CELLS + 1, 2 * CELLS + 1)
    top = carriers[-1, -1]
    in_phase = (carriers[-1, CELLS] - carriers[0, CELLS]) / 2
    quadrature = (carriers[CELLS, -1] - carriers[CELLS, 0]) / 2
    grid = np.arange(-CELLS, CODES) / CELLS
    ideal = carriers[CELLS, CELLS] + grid[:, None] * in_phase + grid[None, :] * quadrature
    return float(np.max(np.abs(carriers - ideal)) / abs(top))


SSB_POINTS    = 1024
SSB_BIN       = 37
SSB_AMPLITUDE = 60


def ssb_spectrum(table_path, folder):
    """Image and worst spur of a single-sideband tone from the model, in dBc.

    The codes step once a clk_code period through SSB_POINTS samples of a
    tone of SSB_AMPLITUDE codes at bin SSB_BIN, so the tone is coherent with
    the record. The spectrum is that of the carrier phasor itself, so the
    hold between codes (a sinc common to every bin) is left out.
    """
    phase = 2 * np.pi * SSB_BIN * np.arange(SSB_POINTS) / SSB_POINTS
    codes = [(int(round(SSB_AMPLITUDE * np.cos(angle))), int(round(SSB_AMPLITUDE * np.sin(angle))), True)
             for angle in phase]
    carriers = run_model(table_path, codes, folder)
    spectrum = np.abs(np.fft.fft(carriers)) / SSB_POINTS
    tone = spectrum[SSB_BIN]
    image = spectrum[-SSB_BIN]
    others = np.delete(spectrum, [SSB_BIN, SSB_POINTS - SSB_BIN])
    return {
        "ssb_image_dbc": rf.decibels("ssb image", max(image, 1e-15 * tone), tone),
        "ssb_spur_dbc":  rf.decibels("ssb spur", max(others.max(), 1e-15 * tone), tone),
    }


def records(folders, plot_path=None):
    """INL, DNL, constellation error and a single-sideband spectrum of the model at each corner.

    Each folder is a model run folder, which holds its corner's table.
    """
    figures = {}
    curves = {}
    for folder in folders:
        folder = Path(folder)
        table_path = folder / "model_table.txt"
        if not table_path.is_file():
            raise MeasureError(f"{folder} holds no model_table.txt (run the model bench there first)")
        corner = folder.name
        i_axis = np.abs(run_model(table_path, i_axis_codes(), folder / "records"))
        q_axis = np.abs(run_model(table_path, [(0, code, True) for code in range(CODES)], folder / "records"))
        for axis, magnitudes in (("i", i_axis), ("q", q_axis)):
            for name, value in linearity(magnitudes).items():
                figures[f"{corner}_{axis}_{name}"] = value
        figures[f"{corner}_constellation_error_pct"] = 100 * constellation_error(table_path, folder / "records")
        for name, value in ssb_spectrum(table_path, folder / "records").items():
            figures[f"{corner}_{name}"] = value
        curves[corner] = i_axis
    if plot_path:
        plot_transfer(curves, plot_path)
    return check_figures(figures)


def plot_transfer(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (amplitude_axes, inl_axes) = pyplot.subplots(1, 2, figsize=(6.4, 3.6), dpi=100)
    codes = np.arange(CODES)
    for corner, magnitudes in curves.items():
        lsb = (magnitudes[-1] - magnitudes[0]) / CELLS
        amplitude_axes.plot(codes, magnitudes, label=corner)
        inl_axes.plot(codes, (magnitudes - magnitudes[0] - lsb * codes) / lsb, label=corner)
    amplitude_axes.set_xlabel("I code (Q = 0)")
    amplitude_axes.set_ylabel("Carrier at the balun output (V peak)")
    inl_axes.set_xlabel("I code (Q = 0)")
    inl_axes.set_ylabel("INL (LSB)")
    for axes in (amplitude_axes, inl_axes):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    figure.suptitle("Carrier against code, model", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)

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
    if arguments and arguments[0] == "records":
        arguments = list(arguments)
        plot = take_option(arguments, "--plot", "a file name", USAGE)
        if len(arguments) < 2:
            raise MeasureError(f"records needs at least one model run folder\n{USAGE}")
        return records(arguments[1:], plot)
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        raise MeasureError(f"expected a bench name and an optional run folder\n{USAGE}")
    return BENCHES[arguments[0]](folder_of(arguments))


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    return run_command(lambda: measure_command(arguments))


if __name__ == "__main__":
    sys.exit(main())
