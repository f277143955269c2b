# ============================================================================
# command_line.py  Running a measurement module as signoff does
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_module(module, *arguments, directory=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def assert_refused(result, message):
    assert result.returncode != 0
    assert result.stderr.startswith("Error:")
    assert message in result.stderr
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


def garble(path, line):
    lines = path.read_text().splitlines()
    lines[line] = lines[line].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")


def printed_figures(result):
    """The name = value lines of a passing run, in order; any other line fails."""
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, line
        figures[match.group(1)] = float(match.group(2))
    return figures
