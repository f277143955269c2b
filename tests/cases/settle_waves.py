# ============================================================================
# settle_waves.py  Synthetic settling waveforms for the settle tests
# ============================================================================

import numpy as np

from rf_waves import COLUMNS, EDGE, FIRST_CHANGE, LATENCY, OMEGA, PERIOD, VDD, control_columns, ideal, time_grid

# ----------------------------------------------------------------------------
# Bench timing and codes
# ----------------------------------------------------------------------------

HOLD_PERIODS = 16
REFERENCE    = (13, 16)

BENCH_CODES = {
    "tx_settle_quadrants": [(63, 63, True), (-63, 63, True), (-63, -63, True), (63, -63, True)],
    "tx_settle_modes":     [(63, 63, True), (63, 63, False), (0, 0, True)],
    "tx_settle_axes":      [(63, 0, True), (0, 63, True), (63, 63, True)],
}


def capture_times(count):
    return (FIRST_CHANGE + 2 + HOLD_PERIODS * np.arange(count)) * PERIOD + EDGE / 2

# ----------------------------------------------------------------------------
# Settling carriers
# ----------------------------------------------------------------------------

class Settling:
    """Carrier X (1 + size exp(j phase) exp(-(t - t0) / tau)) from t0, a latency after capture."""

    def __init__(self, size, phase_deg, tau_periods):
        self.size = size
        self.turn = np.exp(1j * np.radians(phase_deg))
        self.tau = tau_periods * PERIOD

    def envelope(self, time, start):
        return 1 + self.size * self.turn * np.exp(-(time - start) / self.tau)

    def baseband(self, time, start, carrier, first):
        return carrier * self.envelope(time, start)

    def window_mean(self, start, first, last):
        """Exact mean of the envelope over periods first to last after the capture, for windows after start."""
        begin = start - LATENCY + (first - 1) * PERIOD
        end = start - LATENCY + last * PERIOD
        decay = np.exp(-(begin - start) / self.tau) - np.exp(-(end - start) / self.tau)
        return 1 + self.size * self.turn * self.tau * decay / (end - begin)

    def deviation(self, window, reference=REFERENCE):
        """Expected (dB, deg) of a window against the reference window."""
        start = LATENCY
        ratio = self.window_mean(start, *window) / self.window_mean(start, *reference)
        return 20 * np.log10(abs(ratio)), np.degrees(np.angle(ratio))


class Residue(Settling):
    """Carrier X + X1 size exp(j phase) exp(-(t - t0) / tau), a tail scaled to the first segment's carrier X1."""

    def baseband(self, time, start, carrier, first):
        return carrier + first * (self.envelope(time, start) - 1)

    def percent(self, window, first_settling, reference=REFERENCE):
        """Expected distance of a window from the reference window, in percent of the first reference carrier."""
        start = LATENCY
        moved = self.window_mean(start, *window) - self.window_mean(start, *reference)
        return 100 * abs(moved) / abs(first_settling.window_mean(start, *reference))

# ----------------------------------------------------------------------------
# Waveform assembly
# ----------------------------------------------------------------------------

def settle_wave(settling, codes, carriers=None, points=100, seed=3, tail_periods=1.0, stop=None):
    """Columns of a bench that holds each code for 16 periods, each settling as given.

    carriers maps a code to its settled carrier where it is not ideal(code).
    """
    carriers = carriers or {}
    captures = capture_times(len(codes))
    changes = captures - 2 * PERIOD - EDGE / 2
    if stop is None:
        stop = captures[-1] + (HOLD_PERIODS + tail_periods) * PERIOD
    time = time_grid(stop, points, seed)

    data = control_columns(time, changes, codes)

    # carrier, a latency after each capture
    data["rf"] = np.zeros_like(time)
    starts = list(captures + LATENCY) + [np.inf]
    first = carriers.get(codes[0], ideal(codes[0]))
    for index, code in enumerate(codes):
        span = (time >= starts[index]) & (time < starts[index + 1])
        settled = carriers.get(code, ideal(code))
        baseband = settling[index].baseband(time[span], starts[index], settled, first)
        data["rf"][span] = np.real(baseband * np.exp(1j * OMEGA * time[span]))

    for name in ("i_vdd", "i_vpa"):
        data[name] = np.full_like(time, 1e-3)
    data["vdd_src"] = np.full_like(time, VDD)
    data["vpa_src"] = np.full_like(time, VDD)
    return data
