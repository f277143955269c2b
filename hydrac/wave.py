# ============================================================================
# wave.py  Reader for ngspice wrdata waveform files
# ============================================================================

import io
import os
import warnings

import sys
import traceback

import numpy as np


class MeasureError(Exception):
    pass


class Wave:

    def __init__(self, path, names, data):
        self.path = str(path)
        self.names = names
        self.data = data
        self.column = {name: index for index, name in enumerate(names)}

    def __getitem__(self, name):
        if name not in self.column:
            raise MeasureError(f"{self.path}: no column '{name}' in the header ({' '.join(self.names)})")
        return self.data[:, self.column[name]]

    def require(self, names):
        missing = [name for name in names if name not in self.column]
        if missing:
            raise MeasureError(f"{self.path}: missing column{'s' if len(missing) > 1 else ''} {', '.join(missing)}")

    @property
    def time(self):
        return self["time"]

    def logic_threshold(self):
        level = 0.5 * float(np.median(self["vdd_src"]))
        if not level > 0:
            raise MeasureError(f"{self.path}: vdd_src has a median of {2 * level:g} V, so no logic threshold can be set")
        return level


def read_wave(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read waveform {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None

    lines = text.splitlines()
    first = next((number for number, line in enumerate(lines) if line.strip()), None)
    if first is None:
        raise MeasureError(f"{path}: empty waveform file")

    # header of vector names
    names = [name.lower() for name in lines[first].split()]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: line {first + 1} is not a header of vector names (wr_vecnames unset?)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: column {repeated[0]} appears more than once")

    # rows of numbers
    body = lines[first + 1:]
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(io.StringIO("\n".join(body)), ndmin=2)
    except ValueError:
        raise MeasureError(_bad_row(path, body, first + 2, len(names))) from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    if data.shape[1] != len(names):
        raise MeasureError(_bad_row(path, body, first + 2, len(names)))
    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        raise MeasureError(f"{path}: non-finite value in data row {int(np.argmin(finite)) + 1}")

    wave = Wave(path, names, data)
    steps = np.diff(wave.time)
    if (steps < 0).any():
        raise MeasureError(f"{path}: time runs backwards after data row {int(np.argmax(steps < 0)) + 1}")
    return wave


def crossings(time, value, level):
    """Interpolated times where value crosses level, and whether each one rises."""
    above = value > level
    after = np.flatnonzero(above[1:] != above[:-1]) + 1
    before = after - 1
    fraction = (level - value[before]) / (value[after] - value[before])
    return time[before] + fraction * (time[after] - time[before]), above[after]


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _bad_row(path, body, first_number, width):
    for offset, line in enumerate(body):
        tokens = line.split()
        if not tokens:
            continue
        number = first_number + offset
        if len(tokens) != width:
            return f"{path}: line {number} has {len(tokens)} values, the header names {width}"
        for token in tokens:
            if not _is_number(token):
                return f"{path}: line {number} holds '{token}', which is not a number"
    return f"{path}: data rows cannot be read"


def wave_argument(arguments, file_name, usage):
    """The waveform named on the command line, or file_name in the sign-off run folder."""
    if len(arguments) > 1:
        raise MeasureError(f"expected at most one waveform path\n{usage}")
    if arguments:
        return arguments[0]
    if os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], file_name)
    raise MeasureError(f"SIGNOFF_DIR is not set and no waveform path was given\n{usage}")


def take_option(arguments, name, what, usage):
    """Remove "name VALUE" from the argument list and return VALUE, or None where the option is absent."""
    if name not in arguments:
        return None
    at = arguments.index(name)
    if at + 1 >= len(arguments):
        raise MeasureError(f"{name} needs {what}\n{usage}")
    value = arguments[at + 1]
    del arguments[at:at + 2]
    return value


def run_command(action, arguments=(), usage=None):
    """Print the figures that action() returns as name = value lines, or refuse with Error: and exit 1."""
    if usage and any(argument in ("-h", "--help") for argument in arguments):
        print(usage)
        return 0
    try:
        figures = action()
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        # A crash must still read as a refusal, with its traceback after it.
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        traceback.print_exc(file=sys.stderr)
        return 1
    for name, value in (figures or {}).items():
        print(f"{name} = {value:.4f}")
    return 0
