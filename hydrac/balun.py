# ============================================================================
# balun.py  Balun input impedance and loss from a test-current run
# ============================================================================

import sys

import numpy as np

from hydrac.rf import LOAD_OHM, SETTLE_DB, SETTLE_DEG, phasor
from hydrac.segments import PERIOD, WINDOW_PERIODS
from hydrac.wave import MeasureError, read_wave, run_command, wave_argument

FILE_NAME = "balun_zin.txt"
COLUMNS   = ["time", "v_in", "i_in", "rf"]
USAGE     = "usage: python3 -m hydrac.balun [WAVE]"

# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------

def last_window(wave):
    """The last WINDOW_PERIODS whole carrier periods of the run, and its middle."""
    time = wave.time
    stop = np.floor(time[-1] / PERIOD + 1e-6) * PERIOD
    start = stop - WINDOW_PERIODS * PERIOD
    if start < time[0]:
        raise MeasureError(f"{wave.path}: the run lasts {(time[-1] - time[0]) * 1e9:.3f} ns, less than "
                           f"{WINDOW_PERIODS} carrier periods (truncated waveform?)")
    return start, (start + stop) / 2, stop


def settled(wave, name, start, middle, stop):
    early = phasor(wave.time, wave[name], start, middle)
    late = phasor(wave.time, wave[name], middle, stop)
    if early == 0:
        raise MeasureError(f"{wave.path}: {name} has no carrier in the first half of the window")
    ratio = late / early
    drift_db = 20 * np.log10(abs(ratio)) if ratio != 0 else -np.inf
    drift_deg = np.degrees(np.angle(ratio))
    if not (abs(drift_db) <= SETTLE_DB and abs(drift_deg) <= SETTLE_DEG):
        raise MeasureError(f"{wave.path}: {name} is not settled: it moves {drift_db:+.3f} dB and "
                           f"{drift_deg:+.3f} deg from the first to the last two periods of the window")
    return (early + late) / 2

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def measure(wave):
    wave.require(COLUMNS)
    start, middle, stop = last_window(wave)
    voltage = settled(wave, "v_in", start, middle, stop)
    current = settled(wave, "i_in", start, middle, stop)
    output = settled(wave, "rf", start, middle, stop)

    impedance = voltage / current
    power_in = 0.5 * (voltage * np.conj(current)).real
    power_out = abs(output) ** 2 / (2 * LOAD_OHM)
    if not (power_in > 0 and power_out > 0):
        raise MeasureError(f"{wave.path}: the balun takes {power_in:g} W and gives {power_out:g} W, "
                           f"so it has no loss to read")
    figures = {
        "zin_re_ohm": float(impedance.real),
        "zin_im_ohm": float(impedance.imag),
        "loss_db":    float(10 * np.log10(power_in / power_out)),
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} has no finite value")
    return figures

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    return run_command(lambda: measure(read_wave(wave_argument(arguments, FILE_NAME, USAGE))), arguments, USAGE)


if __name__ == "__main__":
    sys.exit(main())
