# ============================================================================
# array_codes_waves.py  Synthetic code staircases for the array tests
# ============================================================================

import numpy as np

# ----------------------------------------------------------------------------
# Bench timing
# ----------------------------------------------------------------------------

CODES  = 64
T_STEP = 150e-9
EDGE   = 100e-12
DELAY  = 150e-12
UNIT   = 200e-6
FLOOR  = 0.5e-9

COLUMNS = ["time", "i_out", "code"]

# ----------------------------------------------------------------------------
# Code currents
# ----------------------------------------------------------------------------

def unit_currents(cells=None, unit=UNIT, floor=FLOOR):
    """Currents of codes 0 to 63 from the cell count of each code."""
    cells = np.arange(CODES) if cells is None else np.asarray(cells, dtype=float)
    return floor + unit * cells


def row_slip_cells(first=24, width=8):
    """Cell counts when a row's cells all wait for the row's last enable."""
    cells = np.arange(CODES)
    cells[first:first + width] = first
    return cells


def odd_cell_currents(cell, error, unit=UNIT):
    """Currents when one cell (turned on by code cell + 1) is off by error units."""
    currents = unit_currents(unit=unit)
    currents[cell + 1:] += error * unit
    return currents

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def ramp(time, start, width):
    return np.clip((time - start) / width, 0.0, 1.0)


def staircase(currents, t_step=T_STEP, points=12, tails=None, codes=CODES):
    """Columns of a stepped array run, with optional settling tails.

    tails maps a code to (amplitude in A, time constant in s), an exponential
    added to i_out from the edge of that code.
    """
    currents = np.asarray(currents, dtype=float)
    tails = tails or {}
    grid = []
    for code in range(codes):
        start = code * t_step
        edge = start + np.array([0.0, EDGE / 2, EDGE, DELAY, DELAY + EDGE / 2, DELAY + EDGE])
        flat = np.linspace(start + DELAY + EDGE, start + t_step, points, endpoint=False)
        grid.append(edge if code else edge[:1])
        grid.append(flat)
    time = np.unique(np.concatenate(grid + [[codes * t_step]]))

    level = np.zeros_like(time)
    current = np.full_like(time, currents[0])
    for code in range(1, codes):
        level += ramp(time, code * t_step, EDGE)
        current += (currents[code] - currents[code - 1]) * ramp(time, code * t_step + DELAY, EDGE)

    for code, (amplitude, constant) in tails.items():
        start = code * t_step + DELAY
        during = (time >= start) & (time < start + t_step)
        current[during] += amplitude * np.exp(-(time[during] - start) / constant)
    return {"time": time, "i_out": current, "code": level}


def write_wave(path, data, names=None):
    """A file in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = list(names or COLUMNS)
    table = np.column_stack([data[name] for name in names])
    lines = [" " + "".join(f"{name:<18s}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path
