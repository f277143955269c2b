# ============================================================================
# plot.py  Output spectrum and constellation of a transmitter bench
# ============================================================================

import sys

import numpy as np

from hydrac.rf import BENCHES, COMMON_COLUMNS, FULL_SCALE, LOAD_OHM, bench_codes, bench_holds, quadrant_figures, settled_phasor
from hydrac.segments import WINDOW_PERIODS, describe, find_segments
from hydrac.wave import MeasureError, read_wave, run_command, take_option

USAGE = "usage: python3 -m hydrac.plot WAVE OUT.png [--bench NAME] [--constellation]"

POINTS    = 256
HARMONICS = 5
FLOOR_DBM = -100.0

QUADRANTS   = bench_codes("tx_quadrants")
TURNS       = np.array([1, 1j, -1, -1j])
ERROR_SCALE = 20


def spectrum(wave, segment):
    count = WINDOW_PERIODS * POINTS
    times = segment.start + np.arange(count) * (segment.period / POINTS)
    samples = np.interp(times, wave.time, wave["rf"])

    amplitude = np.abs(np.fft.rfft(samples)) / count
    watts = 2 * amplitude ** 2 / LOAD_OHM
    watts[0] /= 2
    frequency = np.fft.rfftfreq(count, segment.period / POINTS)

    keep = frequency <= (HARMONICS + 0.5) / segment.period
    level = 10 * np.log10(np.maximum(watts[keep], 1e-3 * 10 ** (FLOOR_DBM / 10)) / 1e-3)
    return frequency[keep], level


def write_spectrum(wave, path, bench=None):
    wave.require(["time", "rf", "vdd_src", "clk_code", "rst_n"])
    holds = bench_holds(bench if bench in BENCHES else "tx_quadrants")
    segment = next((segment for segment in find_segments(wave, holds=holds) if segment.key == FULL_SCALE), None)
    if segment is None:
        raise MeasureError(f"{wave.path}: no segment at code {describe(FULL_SCALE)} to plot")
    frequency, level = spectrum(wave, segment)
    carrier = int(np.argmin(np.abs(frequency - 1 / segment.period)))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.vlines(frequency / 1e6, FLOOR_DBM, level, color="tab:blue", linewidth=1.5)
    axes.plot(frequency / 1e6, level, "o", color="tab:blue", markersize=3)
    axes.plot(frequency[carrier] / 1e6, level[carrier], "v", color="tab:red", markersize=8)
    axes.annotate(f"carrier {level[carrier]:.2f} dBm", (frequency[carrier] / 1e6, level[carrier]),
                  textcoords="offset points", xytext=(8, 4), color="tab:red")

    title = f"{bench}, " if bench else ""
    axes.set_title(f"{title}output spectrum at {describe(FULL_SCALE)}")
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power into 50 ohm (dBm)")
    axes.set_xlim(0, (HARMONICS + 0.5) / segment.period / 1e6)
    axes.set_ylim(FLOOR_DBM, max(level.max() + 10, FLOOR_DBM + 20))
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Constellation
# ----------------------------------------------------------------------------

def quadrant_phasors(wave):
    """Settled carriers of the four quadrant codes and the square fitted to them.

    The fit is that of the quadrant error. Every phasor is turned so that the
    fitted (63,63) corner lies at 45 degrees, where code (I, Q) puts it.
    """
    wave.require(COMMON_COLUMNS)
    segments = {segment.key: segment for segment in find_segments(wave, holds=bench_holds("tx_quadrants"))}
    for key in QUADRANTS:
        if key not in segments:
            raise MeasureError(f"{wave.path}: no segment at code {describe(key)} to plot")

    full_scale = settled_phasor(wave, segments[FULL_SCALE])
    carriers = np.array([settled_phasor(wave, segments[key], full_scale) for key in QUADRANTS])
    centre = np.mean(carriers / TURNS)
    turn = np.exp(1j * (np.pi / 4 - np.angle(centre)))
    return carriers * turn, centre * turn * TURNS, quadrant_figures(carriers)["quad_error_db"]


def write_constellation(wave, path, bench=None):
    measured, fitted, error_db = quadrant_phasors(wave)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    square = np.append(fitted, fitted[0])
    axes.plot(square.real, square.imag, "--", color="tab:gray", linewidth=1, label="fitted square")
    axes.plot(measured.real, measured.imag, "o", color="tab:blue", markersize=7, markerfacecolor="none",
              label="measured")
    for corner, point in zip(fitted, measured):
        tip = corner + ERROR_SCALE * (point - corner)
        axes.annotate("", (tip.real, tip.imag), (corner.real, corner.imag), zorder=3,
                      arrowprops={"arrowstyle": "-|>", "color": "tab:red", "linewidth": 1.5,
                                  "shrinkA": 0, "shrinkB": 0})
    axes.plot([], [], "-", color="tab:red", label=f"error, drawn {ERROR_SCALE} times")

    # code labels inside each corner
    for (code_i, code_q, _), point in zip(QUADRANTS, measured):
        axes.annotate(f"({code_i},{code_q})", (point.real, point.imag), textcoords="offset points",
                      xytext=(0, -14 * np.sign(point.imag)), ha="center", va="center")

    reach = 1.35 * np.max(np.abs(measured))
    axes.set_xlim(-reach, reach)
    axes.set_ylim(-reach, reach)
    axes.set_aspect("equal")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.axvline(0, color="black", linewidth=0.5)
    axes.text(1.04, 0.5, f"quadrant error\n{error_db:.1f} dB\n\n|carrier| {np.mean(np.abs(measured)):.3f} V",
              transform=axes.transAxes, va="center")

    title = f"{bench}, " if bench else ""
    axes.set_title(f"{title}quadrant carriers at the balun output")
    axes.set_xlabel("I (V)")
    axes.set_ylabel("Q (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="center left", bbox_to_anchor=(1.02, 0.15), frameon=False, fontsize="small")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def plot_command(arguments):
    arguments = list(arguments)
    bench = take_option(arguments, "--bench", "a name", USAGE)
    write = write_spectrum
    if "--constellation" in arguments:
        arguments.remove("--constellation")
        write = write_constellation
    if len(arguments) != 2:
        raise MeasureError(f"expected a waveform and an output file\n{USAGE}")
    write(read_wave(arguments[0]), arguments[1], bench)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    return run_command(lambda: plot_command(arguments), arguments, USAGE)


if __name__ == "__main__":
    sys.exit(main())
