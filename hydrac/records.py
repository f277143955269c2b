# ============================================================================
# records.py  Model records over every code, at each corner
# ============================================================================

import sys
from pathlib import Path

import numpy as np

from hydrac import rf
from hydrac.model import CELLS, CODES, check_figures, i_axis_codes, linearity, run_model
from hydrac.wave import MeasureError, run_command, take_option

USAGE = "usage: python3 -m hydrac.records FOLDER... [--plot OUT.png]"

# ----------------------------------------------------------------------------
# Constellation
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

# ----------------------------------------------------------------------------
# Single-sideband tone
# ----------------------------------------------------------------------------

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

# ----------------------------------------------------------------------------
# Records of each corner
# ----------------------------------------------------------------------------

def records(folders, plot_path=None):
    """INL and DNL of each axis, constellation error and a single-sideband spectrum of the model at each corner.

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
        axes = {
            "i": np.abs(run_model(table_path, i_axis_codes(), folder / "records")),
            "q": np.abs(run_model(table_path, [(0, code, True) for code in range(CODES)], folder / "records")),
        }
        for axis, magnitudes in axes.items():
            for name, value in linearity(magnitudes).items():
                figures[f"{corner}_{axis}_{name}"] = value
        figures[f"{corner}_constellation_error_pct"] = 100 * constellation_error(table_path, folder / "records")
        for name, value in ssb_spectrum(table_path, folder / "records").items():
            figures[f"{corner}_{name}"] = value
        curves[corner] = axes
    if plot_path:
        plot_transfer(curves, plot_path)
    return check_figures(figures)


def plot_transfer(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (amplitude_axes, inl_axes) = pyplot.subplots(1, 2, figsize=(6.4, 3.6), dpi=100)
    codes = np.arange(CODES)
    for index, (corner, axes) in enumerate(curves.items()):
        colour = f"C{index}"
        for axis, style in (("i", "-"), ("q", "--")):
            magnitudes = axes[axis]
            lsb = (magnitudes[-1] - magnitudes[0]) / CELLS
            label = f"{corner} {axis.upper()}"
            amplitude_axes.plot(codes, magnitudes, style, color=colour, label=label)
            inl_axes.plot(codes, (magnitudes - magnitudes[0] - lsb * codes) / lsb, style, color=colour, label=label)
    amplitude_axes.set_xlabel("Code on one axis (other at 0)")
    amplitude_axes.set_ylabel("Carrier at the balun output (V peak)")
    inl_axes.set_xlabel("Code on one axis (other at 0)")
    inl_axes.set_ylabel("INL (LSB)")
    for axes in (amplitude_axes, inl_axes):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    figure.suptitle("Carrier against code, model (I solid, Q dashed)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def measure_command(arguments):
    arguments = list(arguments)
    plot = take_option(arguments, "--plot", "a file name", USAGE)
    if not arguments:
        raise MeasureError(f"records need at least one model run folder\n{USAGE}")
    return records(arguments, plot)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    return run_command(lambda: measure_command(arguments), arguments, USAGE)


if __name__ == "__main__":
    sys.exit(main())
