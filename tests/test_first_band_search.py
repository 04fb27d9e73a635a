# First-band search tests

import math

import numpy as np
import pytest

from feasibility import first_band_search as search

VIEW = """\
.subckt lna_core p1 p2 sec gate src pk rf_out band iref vdd vss
X7 vctl sec vctl vctl sg13_lv_pmos w=16u l=0.28u pre_layout=1 rfmode=1
X8 vctl__2 sec__4 vctl__2 vctl__2 sg13_lv_pmos w=16u l=0.28u pre_layout=1 rfmode=1
X9 m1d g1 src vss sg13_lv_nmos w=25u l=0.13u pre_layout=1 rfmode=1
XFIRST_VAR01 first_ctl p1 first_ctl first_ctl sg13_lv_pmos w=16u l=1u ng=1 pre_layout=1 rfmode=1
XFIRST_BLOCK1 first_ctl p2 cap_cmim w=75u l=75u
XFIRST_BESIDE p2 p1 cap_cmim w=24u l=24u
XSECOND_BIAS second_tap vctl vss rppd w=1u l=6.54u b=0
.ends lna_core
"""

DECK = """\
* run at tt
.lib /kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
.include cells.spice
vfirst_tap xdut.xcore.first_tap 0 {(0.1 + 0.8*band_first)*vdd}
vsecond_tap xdut.xcore.second_tap 0 {0.9*vdd}
.control
noise v(rf_out) vport1 lin 241 0.8e9 2.0e9
.endc
.param band=0
.end
"""


def resonance_s11(grid, hertz, quality):
    # Series RLC across a 50 ohm port, matched at its resonance
    detune = grid / hertz - hertz / grid
    impedance = 50 * (1 + 1j * quality * detune)
    return (impedance - 50) / (impedance + 50)


@pytest.mark.parametrize("hertz", [0.8e9, 0.903e9, 0.917e9])
def test_least_finds_resonance(hertz, progress):
    grid = search.FIRST_GRID
    found, depth = search.least(np.abs(resonance_s11(grid, hertz, 3.0)), grid)
    progress(f"resonance {hertz / 1e9:.3f} GHz found at {found / 1e9:.4f} GHz, depth {depth:.3g}")
    assert abs(found - hertz) < 2e6


def test_least_refuses_edge(progress):
    grid = search.FIRST_GRID
    found, _ = search.least(np.abs(resonance_s11(grid, 0.6e9, 3.0)), grid)
    progress(f"resonance below the window gives {found}")
    assert math.isnan(found)


def test_figures_of_offsets(progress):
    sweeps = {"first": (resonance_s11(search.FIRST_GRID, 0.82e9, 3.0), np.full(len(search.FIRST_GRID), 5.0)),
              "second": (resonance_s11(search.SECOND_GRID, 1.88e9, 3.0), np.full(len(search.SECOND_GRID), 2.0))}
    noise = {"nf_0p8": 3.1, "nf_0p9": 2.5, "nf_1p575": 4.0, "nf_1p88": 3.6}
    figures = search.figures_of((sweeps, noise), band=1, first=1)
    progress(f"figures {figures}")
    assert figures["first_offset_pct"] == pytest.approx(2.5, abs=0.3)
    assert figures["second_offset_pct"] == pytest.approx(0.0, abs=0.2)
    assert figures["first_s21_db"] == pytest.approx(20 * math.log10(5.0))
    assert figures["first_nf_db"] == 3.1 and figures["second_nf_db"] == 3.6


def test_write_cells_resizes_both_varactors(tmp_path, progress):
    source = tmp_path / "cells.spice"
    source.write_text(VIEW)
    tank = {"first_fingers": 3, "first_length": 0.5, "first_place": "primary", "second_fingers": 4, "second_length": 0.5,
            "bank_fingers": 2, "bank_length": 0.28, "bank_mode": "both_high", "gate_loop": True}
    text = search.write_cells(source, tank)
    progress(text)
    assert text.count("first_ctl p1 first_ctl first_ctl sg13_lv_pmos w=16u l=0.5u") == 3
    assert text.count("vctl sec vctl vctl sg13_lv_pmos w=16u l=0.5u") == 4
    assert text.count("vctl_bank sec vctl_bank vctl_bank sg13_lv_pmos") == 2
    assert "X7 " not in text and "X8 " not in text and "X9 " in text
    assert "w={beside*1e-6}" in text and "CGATE_LOOP gate_loop src" in text


def test_write_deck_drives_taps(tmp_path, progress):
    run = tmp_path / "tt_band_0.0"
    run.mkdir()
    (run / "run.sp").write_text(DECK)
    deck = search.write_deck(run, tmp_path / "cells_tt.spice")
    progress(deck)
    assert "{first_level*vdd}" in deck and "{bank_level*vdd}" in deck
    assert ".control" not in deck and ".param band=0\n" not in deck
    assert ".param vdd=1.2 band=0" in deck


def test_write_deck_refuses_other_decks(tmp_path, progress):
    run = tmp_path / "tt_band_0.0"
    run.mkdir()
    (run / "run.sp").write_text(DECK.replace("vfirst_tap", "vother"))
    with pytest.raises(search.SearchError) as error:
        search.write_deck(run, tmp_path / "cells_tt.spice")
    progress(str(error.value))
    assert "tap sources" in str(error.value)


def test_base_runs_needs_every_corner(tmp_path, progress):
    for corner in search.CORNERS[:-1]:
        (tmp_path / f"{corner}_band_0.0_band_first_1.0").mkdir()
        (tmp_path / f"{corner}_band_0.0_band_first_1.0" / "run.sp").write_text(DECK)
    with pytest.raises(search.SearchError) as error:
        search.base_runs(tmp_path)
    progress(str(error.value))
    assert search.CORNERS[-1] in str(error.value)
