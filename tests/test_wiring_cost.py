# Per-net wiring resistance of the rc view

from pathlib import Path

import pytest

from rfmeasure import MeasureError
from rfmeasure import netlist as spice
from rfmeasure import wiring_cost

CASE = Path(__file__).parent / "cases" / "wiring_pieces.spice"


def values(text):
    found = {}
    inside = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1]
        elif words and words[0].lower().startswith("r"):
            found[(inside, words[0])] = float(words[3])
    return found


def test_counts_each_net(progress):
    counts = wiring_cost.wiring_nets(spice.parse(CASE))
    progress(f"nets with wiring: {counts}")
    assert counts == {"vcas": 2, "vss": 3, "vcas2": 1}


@pytest.mark.parametrize("net, changed", [
    ("vcas", {"Rw0", "Rw1"}),
    ("vss", {"Rw2", "Rw3", "Rw4"}),
    ("vcas2", {"Rw5"}),
    ("*", {"Rw0", "Rw1", "Rw2", "Rw3", "Rw4", "Rw5"}),
])
def test_shorts_one_net(net, changed, progress):
    before = values(CASE.read_text())
    shorted, count = wiring_cost.short_net(spice.parse(CASE), net)
    after = values(shorted)
    moved = {name for (cell, name), value in after.items()
             if value != before[(cell, name)]}
    progress(f"{net}: {count} resistors near zero, {sorted(moved)}")
    assert count == len(changed)
    assert {name for name in moved} == changed
    assert all(after[("lna_core", name)] == wiring_cost.NEAR_ZERO_OHM for name in changed)
    assert after[("lna_core", "Rw9")] == 100 and after[("lna_core", "Rw10")] == 1e15
    assert after[("lna_core_wiring", "Rw0")] == 3.0


def test_unknown_net_fails(progress):
    with pytest.raises(MeasureError) as error:
        wiring_cost.short_net(spice.parse(CASE), "p1")
    progress(f"p1: {error.value}")
    assert "no wiring resistor of net p1" in str(error.value)


def test_missing_cell_fails(tmp_path, progress):
    case = tmp_path / "no_core.spice"
    case.write_text(CASE.read_text().replace("lna_core vcas", "lna_top vcas"))
    with pytest.raises(MeasureError) as error:
        wiring_cost.short_net(spice.parse(case), "vss")
    progress(f"no lna_core: {error.value}")
    assert "no subcircuit lna_core" in str(error.value)


def test_reads_signoff_lines(progress):
    output = "\n".join([
        "nf ff_hot_low band=0.0: nf_fixed_db=2.9676, nf_second_db=5.3132",
        "nf ss_hot band=1.0: nf_fixed_db=3.1, nf_second_db=4.9312",
        "row nf_second_rc, met: 5.313239 dB (at most 5.5) at ff_hot_low band=0",
    ])
    figures = wiring_cost.read_figures(output, "case")
    progress(f"figures: {figures}")
    assert figures == {("ff_hot_low", 0): 5.3132, ("ss_hot", 1): 4.9312}


@pytest.mark.parametrize("output, message", [
    ("", "no nf figures"),
    ("nf tt band=0.0: nf_fixed_db=2.1", "no nf_second_db"),
    ("nf tt band=1.0: nf_fixed_db=2.1, nf_second_db=high", "unreadable nf_second_db"),
])
def test_garbled_output_fails(output, message, progress):
    with pytest.raises(MeasureError) as error:
        wiring_cost.read_figures(output, "case")
    progress(f"{output!r}: {error.value}")
    assert message in str(error.value)
