import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("starter_deck", ROOT / "benches" / "starter_deck.py")
starter_deck = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(starter_deck)

TEMPLATE = "title\nsave @SAVE@\n@NODES@\n@PAIRS@\n@FWD@\n"


def test_committed_deck_is_current():
    template = (ROOT / "benches" / "starter.spice.in").read_text()
    netlist = (ROOT / "ip" / "starter.spice").read_text()
    assert (ROOT / "benches" / "starter.spice").read_text() == starter_deck.deck(template, netlist)


def test_pairs_and_junctions_of_one_device():
    netlist = ".subckt starter VIN VSW VOUT VSS STOP LOWIN\nXP1 TOP GATE VOUT WELL sg13_lv_pmos w=1u l=1u\n.ends\n"
    text = starter_deck.deck(TEMPLATE, netlist)
    for pair in ("gate - top", "gate - vout", "gate - well"):
        assert f"abs({pair})" in text
    # a p-device is forward-biased when its source or drain rises above the well
    assert "vecmax(top - well - outside)" in text
    assert "vecmax(vout - well - outside)" in text
    assert "well - top" not in text


def test_n_device_junction_direction():
    netlist = "XN1 TOP GATE VIN VSS sg13_lv_nmos w=1u l=1u\n"
    text = starter_deck.deck(TEMPLATE, netlist)
    assert "vecmax(vss - top - outside)" in text
    assert "vecmax(vss - vin - outside)" in text


def test_netlist_without_devices_fails():
    with pytest.raises(ValueError):
        starter_deck.deck(TEMPLATE, ".subckt starter VIN VSW VOUT VSS STOP LOWIN\n.ends\n")


def test_template_without_marker_fails():
    with pytest.raises(ValueError):
        starter_deck.deck("title\n@SAVE@\n", "XN1 A B C VSS sg13_lv_nmos w=1u l=1u\n")
