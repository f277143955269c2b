# ============================================================================
# test_spice.py  Block decks through the sign-off header and netlist
# ============================================================================

import pytest

from hydrac.spice import LOG_ERROR, ROOT, compose, simulate
from hydrac.wave import MeasureError

# ----------------------------------------------------------------------------
# Deck composition
# ----------------------------------------------------------------------------

def test_compose_puts_the_header_first_and_makes_includes_absolute(tmp_path):
    deck = tmp_path / "benches" / "deck.spice"
    deck.parent.mkdir()
    deck.write_text("* title\n.include ../circuits/block.spice\n.include balun.spice\nx1 a b sub\n.end\n")
    text = compose(deck, "/run/header.spice", "/run/cells.spice").splitlines()
    assert text[:3] == ["* title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert text[3] == f".include {tmp_path / 'circuits' / 'block.spice'}"
    assert text[4] == f".include {deck.parent / 'balun.spice'}"


def test_compose_writes_project_includes_in_place_with_root_filled_in():
    text = compose(ROOT / "benches" / "tx_model.spice", "/run/header.spice", "/run/cells.spice")
    assert "$ROOT" not in text and "$root" not in text
    assert f'sim_args=["{ROOT}/build/rtl/hydrac_decoder.vvp"]' in text
    assert ".subckt hydrac_top" in text and ".subckt balun" in text
    assert text.count("\n.end\n") == 1


@pytest.mark.parametrize("deck", ["array_carrier", "array_carrier_q"])
def test_array_carrier_decks_take_their_fixture_once(deck):
    text = compose(ROOT / "benches" / f"{deck}.spice", "/run/header.spice", "/run/cells.spice")
    assert text.count(".subckt hydrac_array ") == 1
    assert text.count("lvss1") == 1 and text.count("lvss2") == 1
    assert text.count("\n.end\n") == 1


def test_a_failed_cosimulation_is_an_error():
    assert LOG_ERROR.search("$root/build/rtl/hydrac_decoder.vvp: Unable to open input file.")
    assert LOG_ERROR.search("Message: Warning: mismatched XSPICE/co-simulator input counts: 17/0.")
    assert LOG_ERROR.search("Error: unknown subckt: xarr.xrb0")
    assert not LOG_ERROR.search("Transient analysis time = 174.026")

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_simulate_refuses_outside_a_signoff_command(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        simulate("array_codes", "benches/array_codes.spice", "array_codes.txt", tmp_path)


def test_simulate_refuses_a_missing_netlist(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(MeasureError, match="does not exist"):
        simulate("array_codes", "benches/array_codes.spice", "array_codes.txt", tmp_path)


def test_cosim_image_is_reached_through_a_lower_case_link(tmp_path):
    from hydrac.spice import link_cosim_images
    image = tmp_path / "Checkout" / "hydrac_decoder.vvp"
    image.parent.mkdir()
    image.write_text("image")
    text = f'a1 [in] [out] cosim simulation="ivlng"\n+ sim_args=["{image}"] delay=5p\n'
    linked = link_cosim_images(text, tmp_path)
    assert str(image) not in linked
    assert 'sim_args=["cosim_image0.vvp"]' in linked
    assert (tmp_path / "cosim_image0.vvp").resolve() == image.resolve()
    assert linked == linked.lower()


def test_deck_without_cosimulation_is_unchanged(tmp_path):
    from hydrac.spice import link_cosim_images
    text = "v1 a 0 1\nr1 a 0 1k\n"
    assert link_cosim_images(text, tmp_path) == text
