# ============================================================================
# plot.py  Output spectrum of a transmitter bench
# ============================================================================

import sys

import numpy as np

from hydrac.rf import FULL_SCALE, LOAD_OHM
from hydrac.segments import CARRIER_HZ, PERIOD, WINDOW_PERIODS, describe, find_segments
from hydrac.wave import MeasureError, read_wave, run_command

USAGE = "usage: python3 -m hydrac.plot WAVE OUT.png [--bench NAME]"

POINTS    = 256
HARMONICS = 5
FLOOR_DBM = -100.0


def spectrum(wave, segment):
    count = WINDOW_PERIODS * POINTS
    times = segment.start + np.arange(count) * (PERIOD / POINTS)
    samples = np.interp(times, wave.time, wave["rf"])

    amplitude = np.abs(np.fft.rfft(samples)) / count
    watts = 2 * amplitude ** 2 / LOAD_OHM
    watts[0] /= 2
    frequency = np.fft.rfftfreq(count, PERIOD / POINTS)

    keep = frequency <= (HARMONICS + 0.5) * CARRIER_HZ
    level = 10 * np.log10(np.maximum(watts[keep], 1e-3 * 10 ** (FLOOR_DBM / 10)) / 1e-3)
    return frequency[keep], level


def write_spectrum(wave, path, bench=None):
    wave.require(["time", "rf", "vdd_src", "clk_code", "rst_n"])
    segment = next((segment for segment in find_segments(wave) if segment.key == FULL_SCALE), None)
    if segment is None:
        raise MeasureError(f"{wave.path}: no segment at code {describe(FULL_SCALE)} to plot")
    frequency, level = spectrum(wave, segment)
    carrier = int(np.argmin(np.abs(frequency - CARRIER_HZ)))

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
    axes.set_xlim(0, (HARMONICS + 0.5) * CARRIER_HZ / 1e6)
    axes.set_ylim(FLOOR_DBM, max(level.max() + 10, FLOOR_DBM + 20))
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def plot_command(arguments):
    arguments = list(arguments)
    bench = None
    if "--bench" in arguments:
        option = arguments.index("--bench")
        if option + 1 >= len(arguments):
            raise MeasureError(f"--bench needs a name\n{USAGE}")
        bench = arguments[option + 1]
        del arguments[option:option + 2]
    if len(arguments) != 2:
        raise MeasureError(f"expected a waveform and an output file\n{USAGE}")
    write_spectrum(read_wave(arguments[0]), arguments[1], bench)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    return run_command(lambda: plot_command(arguments))


if __name__ == "__main__":
    sys.exit(main())
