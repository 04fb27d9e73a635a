# Decks around the simulated core

import pytest

from rfmeasure import corebench


def test_view_keeps_its_own_wiring(tmp_path, progress):
    view = tmp_path / "view.spice"
    view.write_text(".subckt lna_core a b\n.ends\n.subckt lna_core_wiring p1 p2 sec gate vss\n.ends\n")
    deck = corebench.deck("t", "h.spice", view, "", "op")
    progress("a view that defines lna_core_wiring gets no wire loads")
    assert "cparasitic" not in deck


def test_schematic_takes_the_estimated_wire_loads(tmp_path, progress):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lna_core a b\n.ends\n")
    deck = corebench.deck("t", "h.spice", netlist, "", "op")
    progress("a netlist without lna_core_wiring gets the schematic's block")
    assert deck.count(".subckt lna_core_wiring") == 1
    assert "xwire_sec sec vss cparasitic" in deck


def test_missing_netlist_fails(tmp_path, progress):
    progress("a missing netlist fails")
    with pytest.raises(OSError):
        corebench.deck("t", "h.spice", tmp_path / "none.spice", "", "op")


def test_every_netlist_takes_the_well_junction(tmp_path, progress):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lna_core a b\n.ends\n.subckt lna_core_wiring p1 p2 sec gate vss\n.ends\n")
    deck = corebench.deck("t", "h.spice", netlist, "", "op")
    progress("a view without lna_core_well gets the schematic's junction")
    assert deck.count(".subckt lna_core_well") == 1
    assert "ddnwpsub" in deck
