# Replica loop break and phase margin

import math
from pathlib import Path

import numpy as np
import pytest

from rfmeasure import MeasureError
from rfmeasure import loop
from rfmeasure import netlist as spice

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("case, fingers, subcircuit", [
    ("core_hierarchy.spice", 1, "bias"),
    ("core_extracted.spice", 2, "lna_core"),
])
def test_finds_break_point(case, fingers, subcircuit, tmp_path, progress):
    netlist = spice.parse(CASES / case)
    found = loop.find_break(netlist)
    progress(f"{case}: {len(found.devices)} reference fingers, gate {found.gate}, "
             f"drain {found.drain}, in {found.subcircuit}")
    assert (found.gate, found.drain) == ("xbias_mirror3", "xbias_zrep")
    assert len(found.devices) == fingers
    assert found.subcircuit == subcircuit

    # Read the broken copy back: the reference gates moved and nothing else did
    path = tmp_path / "broken.spice"
    path.write_text(loop.write_broken(netlist, found))
    devices = spice.parse(path).flatten("lna_core")
    moved = spice.mos(devices, "sg13_lv_nmos", gate=found.gate, drain=found.drain)
    references = spice.mos(devices, "sg13_lv_nmos", drain=found.drain, source="vss")
    drive = [device for device in devices if device.name == loop.DRIVE]
    inject = [device for device in devices if device.name == loop.INJECT]
    assert not moved
    assert len(references) == fingers
    assert {device.terminal("g") for device in references} == {
        spice.flat_net(references[0].path, loop.BREAK_NODE)}
    assert len(drive) == 1 and drive[0].nets[:2] == [
        spice.flat_net(references[0].path, loop.BREAK_NODE), found.gate]
    assert len(inject) == 1 and inject[0].nets[1] == drive[0].nets[0]
    assert len(devices) == len(netlist.flatten("lna_core")) + 2

    # Keep the closed loop's DC point: both sources carry no DC
    text = path.read_text().lower()
    assert f"{loop.DRIVE} {loop.BREAK_NODE} " in text and " dc 0 ac 1" in text
    assert " dc 0 ac 0" in text and "lloop_feed" not in text and "cloop_inject" not in text


@pytest.mark.parametrize("case", ["core_rc_src.spice", "core_rc_vss.spice"])
def test_drive_joins_first_gate_piece(case, tmp_path, progress):
    netlist = spice.parse(CASES / case)
    found = loop.find_break(netlist)
    gates = [device.piece("g") for device in found.devices]

    # Read the broken copy back: the return is the first finger's piece, not the net's hub
    path = tmp_path / "broken.spice"
    path.write_text(loop.write_broken(netlist, found))
    devices = spice.parse(path).flatten("lna_core")
    drive = [device for device in devices if device.name == loop.DRIVE]
    inject = [device for device in devices if device.name == loop.INJECT]
    progress(f"{case}: {loop.DRIVE} from {drive[0].nodes[0]} to {drive[0].nodes[1]}, "
             f"gate pieces {gates}")
    assert len(drive) == 1 and drive[0].nodes[:2] == [loop.BREAK_NODE, gates[0]]
    assert len(inject) == 1 and inject[0].nodes[:2] == ["0", loop.BREAK_NODE]


@pytest.mark.parametrize("case, name", [
    ("core_hierarchy.spice", "xbias.xrg3"),
    ("core_extracted.spice", "x20"),
    ("core_rc_src.spice", "x27"),
    ("core_rc_vss.spice", "x27"),
])
def test_break_moves_r_g3(case, name, tmp_path, progress):
    netlist = spice.parse(CASES / case)
    found = loop.find_break(netlist)
    assert [device.instance for device in found.feeds] == [name]

    # Read every rppd back from the broken copy
    path = tmp_path / "broken.spice"
    path.write_text(loop.write_broken(netlist, found))
    before = {device.instance: device for device in netlist.flatten("lna_core")
              if device.model == "rppd"}
    after = {device.instance: device for device in spice.parse(path).flatten("lna_core")
             if device.model == "rppd"}
    assert sorted(after) == sorted(before)

    # Move R_G3's end on the reference gate to the break, and keep its end on g3
    feed, moved = before[name], after[name]
    end = feed.nets[:2].index(found.gate)
    other = 1 - end
    progress(f"{case}: {name} from {feed.nodes[end]}, {feed.nodes[other]} to "
             f"{moved.nodes[end]}, {moved.nodes[other]}")
    assert moved.nets[end] == spice.flat_net(feed.path, loop.BREAK_NODE)
    assert moved.nodes[end] == ".".join(feed.path + [loop.BREAK_NODE])
    assert moved.nets[other] == feed.nets[other] == "g3"
    assert moved.nodes[other] == feed.nodes[other]
    assert moved.nodes[2:] == feed.nodes[2:]

    # Leave every other rppd where it was
    still = [instance for instance in before
             if instance != name and after[instance].nodes == before[instance].nodes]
    assert len(still) == len(before) - 1


def test_missing_r_g3_fails(tmp_path, measure, progress):
    with pytest.raises(spice.NetlistError) as error:
        loop.find_break(spice.parse(CASES / "core_no_feed.spice"))
    progress(f"no R_G3: {error.value}")
    assert "no R_G3" in str(error.value) and "xbias_mirror3" in str(error.value)

    # The bench stops on it before it simulates anything
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    result = measure("loop", None, env={"SIGNOFF_DIR": str(tmp_path),
                                        "SIGNOFF_HEADER": str(header),
                                        "SIGNOFF_NETLIST": str(CASES / "core_no_feed.spice")})
    progress(f"loop bench: {result.stderr.strip()}")
    assert result.returncode == 1 and "no R_G3" in result.stderr
    assert not list(tmp_path.glob("*.sp"))


def test_missing_break_point_fails(progress):
    with pytest.raises(spice.NetlistError) as error:
        loop.find_break(spice.parse(CASES / "core_no_loop.spice"))
    progress(f"no loop: {error.value}")
    assert "no replica loop" in str(error.value)


def injections(frequency, transconductance, return_load, break_load):
    # Solve a one-loop circuit by nodal analysis: the break drives a transconductor into the
    # return node, which carries its own load, and the break node carries the other side's load
    admittance_return, admittance_break = 1 / return_load, 1 / break_load
    runs = []
    for drive, inject in ((1.0, 0.0), (0.0, 1.0)):
        # Unknowns: return voltage, break voltage, current into the source's break end
        rows, sources = [], []
        for hertz, y_return, y_break, gm in zip(frequency, admittance_return,
                                                admittance_break, transconductance):
            matrix = np.array([[y_return, gm, -1], [0, y_break, 1], [-1, 1, 0]], dtype=complex)
            rows.append(np.linalg.solve(matrix, np.array([0, inject, drive], dtype=complex)))
        rows = np.array(rows)
        runs.append(rows)
    voltage, current = runs
    return voltage[:, 0], voltage[:, 1], current[:, 2]


def test_double_injection_keeps_break_load(progress):
    # A mirror node of 5 pF and 200 kohm driven at 1 mS, with R_G3 and g3's 5 pF on the break side
    frequency = np.logspace(3, 10, 701)
    s = 2j * np.pi * frequency
    transconductance = np.full(len(frequency), 1e-3)
    return_load = 1 / (1 / 200e3 + s * 5e-12)
    break_load = 5e3 + 1 / (s * 5e-12)
    exact = transconductance * (return_load * break_load / (return_load + break_load))
    gain = loop.double_injection(*injections(frequency, transconductance, return_load,
                                             break_load))
    unloaded = transconductance * return_load
    both = loop.margins(frequency, gain)
    expected = loop.margins(frequency, exact)
    without = loop.margins(frequency, unloaded)
    progress(f"double injection {both['phase_margin_deg']:.2f} deg, loaded return "
             f"{expected['phase_margin_deg']:.2f} deg, unloaded return "
             f"{without['phase_margin_deg']:.2f} deg")
    assert np.allclose(gain, exact, rtol=1e-9)
    assert both["phase_margin_deg"] == pytest.approx(expected["phase_margin_deg"], abs=1e-6)
    assert abs(without["phase_margin_deg"] - expected["phase_margin_deg"]) > 1


def two_pole(frequency, dc_gain, first_hz, second_hz):
    s = 1j * frequency
    return dc_gain / ((1 + s / first_hz) * (1 + s / second_hz))


def test_two_pole_margin(progress):
    # Closed form: the unity frequency solves a quadratic in f squared
    dc_gain, first, second = 1000.0, 1e3, 1e6
    frequency = np.logspace(1, 9, 801)
    result = loop.margins(frequency, two_pole(frequency, dc_gain, first, second))
    total = first ** 2 + second ** 2
    square = (-total + math.sqrt(total ** 2 - 4 * (1 - dc_gain ** 2) * first ** 2 * second ** 2)) / 2
    unity = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    progress(f"two poles: {result['phase_margin_deg']:.3f} deg at "
             f"{result['unity_gain_hz']:.4g} Hz, expected {margin:.3f} deg at {unity:.4g} Hz")
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert result["unity_gain_hz"] == pytest.approx(unity, rel=0.01)
    assert result["dc_gain_db"] == pytest.approx(60, abs=0.01)
    assert result["phase_crossover_found"] == 0


@pytest.mark.parametrize("dc_gain", [4.0, 2.0])
def test_three_pole_margins(dc_gain, progress):
    # Three equal poles: the phase reaches -180 degrees at sqrt(3) times the pole
    pole = 1e6
    frequency = np.logspace(3, 9, 1201)
    gain = dc_gain / (1 + 1j * frequency / pole) ** 3
    result = loop.margins(frequency, gain)
    unity = pole * math.sqrt(dc_gain ** (2 / 3) - 1)
    margin = 180 - 3 * math.degrees(math.atan(unity / pole))
    gain_margin = 20 * math.log10(8 / dc_gain)
    progress(f"three poles, gain {dc_gain:g}: {result['phase_margin_deg']:.3f} deg "
             f"(expected {margin:.3f}), {result['gain_margin_db']:.3f} dB "
             f"(expected {gain_margin:.3f}) at {result['phase_crossover_hz']:.4g} Hz")
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert result["unity_gain_hz"] == pytest.approx(unity, rel=0.01)
    assert result["gain_margin_db"] == pytest.approx(gain_margin, abs=0.05)
    assert result["phase_crossover_hz"] == pytest.approx(math.sqrt(3) * pole, rel=0.01)
    assert result["phase_crossover_found"] == 1


def test_positive_feedback_fails(progress):
    frequency = np.logspace(1, 9, 801)
    with pytest.raises(MeasureError) as error:
        loop.margins(frequency, -two_pole(frequency, 1000.0, 1e3, 1e6))
    progress(f"inverted loop: {error.value}")
    assert "positively" in str(error.value)


@pytest.mark.parametrize("dc_gain, message", [(0.5, "below 1"), (1e9, "never falls")])
def test_unmeasurable_loop_fails(dc_gain, message, progress):
    frequency = np.logspace(1, 6, 201)
    with pytest.raises(MeasureError) as error:
        loop.margins(frequency, two_pole(frequency, dc_gain, 1e3, 1e6))
    progress(f"gain {dc_gain:g}: {error.value}")
    assert message in str(error.value)
