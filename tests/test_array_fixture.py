# ============================================================================
# test_array_fixture.py  Idle path of the array decks against the cell
# ============================================================================

import re
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CELLS = 63

# Devices of hydrac_cell that load the drains and vbias when the cell is off
DRAIN_SIDE = ["XMSP", "XMSN", "XMCP", "XMCN", "XMT0", "XMT1", "XMR1"]
SCALED     = ["w", "nf", "ad", "as", "pd", "ps"]

DEVICE = re.compile(r"^(X\w+)\s+(.*?)\s+(sky130_fd_pr__\w+)\s+(.*)$", re.IGNORECASE)


def subcircuit(path, name):
    text = path.read_text()
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert match, f"{path.name} has no subcircuit {name}"
    return match.group(0)


def devices(text):
    found = {}
    for line in text.splitlines():
        match = DEVICE.match(line.strip())
        if match:
            parameters = dict(item.split("=") for item in match.group(4).split())
            found[match.group(1)] = {"nodes": match.group(2).split(), "model": match.group(3),
                                     **{key: float(value) for key, value in parameters.items()}}
    return found


def cell_devices():
    return devices(subcircuit(ROOT / "circuits" / "hydrac_cell.spice", "hydrac_cell"))


def idle_devices():
    return devices(subcircuit(ROOT / "benches" / "array_fixture.spice", "idle_array"))


def test_idle_path_holds_the_cells_drain_side_devices_and_no_other():
    assert sorted(idle_devices()) == sorted(DRAIN_SIDE)


@pytest.mark.parametrize("name", DRAIN_SIDE)
def test_idle_device_is_sixty_three_cells_finger_for_finger(name):
    cell, idle = cell_devices()[name], idle_devices()[name]
    assert idle["model"] == cell["model"]
    assert idle["l"] == cell["l"]
    for key in SCALED:
        assert idle.get(key, 1.0) == pytest.approx(CELLS * cell.get(key, 1.0), rel=1e-9), key
    assert idle["w"] / idle.get("nf", 1.0) == pytest.approx(cell["w"] / cell.get("nf", 1.0))


def test_idle_switch_gates_sit_on_vss_and_the_rest_is_wired_as_the_cell():
    cell, idle = cell_devices(), idle_devices()
    for name in ["XMSP", "XMSN"]:
        assert idle[name]["nodes"][1] == "vss"
        assert [idle[name]["nodes"][k] for k in (0, 2, 3)] == [cell[name]["nodes"][k] for k in (0, 2, 3)]
    for name in ["XMCP", "XMCN", "XMT0", "XMT1", "XMR1"]:
        assert idle[name]["nodes"] == cell[name]["nodes"]


@pytest.mark.parametrize("deck, running, idle", [("array_carrier", "xarr_i", "xidle_q"),
                                                  ("array_carrier_q", "xarr_q", "xidle_i")])
def test_each_array_deck_runs_one_whole_array_beside_the_other_paths_idle_equivalent(deck, running, idle):
    text = (ROOT / "benches" / f"{deck}.spice").read_text()
    assert re.search(rf"^{running}\b.*?hydrac_array$", text, re.MULTILINE | re.DOTALL)
    assert re.search(rf"^{idle}\b.*\bidle_array$", text, re.MULTILINE)
    assert text.count("hydrac_array") == 1
