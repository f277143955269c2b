# ============================================================================
# spice.py  Block decks through the sign-off header and netlist
# ============================================================================

import os
import re
import resource
import subprocess
import tomllib
from pathlib import Path

from hydrac.wave import MeasureError, read_wave

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Deck text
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


# ----------------------------------------------------------------------------
# Standard cells of the kit
# ----------------------------------------------------------------------------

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


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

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


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


COSIM_IMAGE = re.compile(r'sim_args=\["([^"]+)"\]')


def link_cosim_images(text, folder):
    """The deck with each co-simulation image reached through a link in the run folder.

    ngspice reads the image's path in lower case, so a checkout whose path
    holds a capital letter could not open it; the link's name has none.
    """
    for index, path in enumerate(dict.fromkeys(COSIM_IMAGE.findall(text))):
        link = Path(folder) / f"cosim_image{index}.vvp"
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(path)
        text = text.replace(f'sim_args=["{path}"]', f'sim_args=["{link.name}"]')
    return text


def simulate(bench, deck, wave_name, folder):
    """Run one deck in its own folder under the sign-off header and netlist, and return its waveform."""
    header, netlist = signoff_files()
    deck = ROOT / deck
    folder = Path(folder) / bench
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice_init())
    cells = folder / "kit_cells.spice"
    cells.write_text(kit_cells(deck, netlist))
    composed = folder / f"{bench}.spice"
    composed.write_text(link_cosim_images(compose(deck, header, netlist, cells), folder))
    wave = folder / wave_name
    if wave.exists():
        wave.unlink()

    # CPU time of the run, kept beside its log for the run-cost table
    before = child_cpu_seconds()
    with open(folder / f"{bench}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", composed.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    (folder / "cpu_seconds.txt").write_text(f"{child_cpu_seconds() - before:.1f}\n")
    if result.returncode != 0:
        raise MeasureError(f"ngspice stopped with exit code {result.returncode} on {bench} (see {folder}/{bench}.log)")
    complaint = next((line for line in (folder / f"{bench}.log").read_text().splitlines()
                      if LOG_ERROR.search(line)), None)
    if complaint:
        raise MeasureError(f"ngspice reported on {bench}: {complaint.strip()} (see {folder}/{bench}.log)")
    if not wave.exists():
        raise MeasureError(f"ngspice wrote no {wave.name} for {bench} (see {folder}/{bench}.log)")
    return read_wave(wave)
