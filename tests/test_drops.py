# Rc view reading, supply drops and mirror errors

from pathlib import Path

import pytest

from rfmeasure import MeasureError
from rfmeasure import drops, loop
from rfmeasure import netlist as spice

CASES = Path(__file__).parent / "cases"
RC_CASES = ["core_rc_vss.spice", "core_rc_src.spice"]


def checks_of(path):
    netlist = spice.parse(path)
    return drops.plan(netlist, spice.core_devices(netlist), loop.find_break(netlist).devices)


def by_device(drop):
    return dict(drop.pieces)


def edited(tmp_path, case, replacements):
    # Write a copy of a case with some lines changed or dropped
    lines = (CASES / case).read_text().splitlines()
    kept = []
    for line in lines:
        word = line.split()[0] if line.split() else ""
        if word in replacements:
            if replacements[word] is not None:
                kept.append(replacements[word])
        else:
            kept.append(line)
    path = tmp_path / case
    path.write_text("\n".join(kept) + "\n")
    return path


@pytest.mark.parametrize("case", RC_CASES)
def test_pieces_read_as_their_nets(case, progress):
    devices = spice.core_devices(spice.parse(CASES / case))
    counts = {branch: len(fingers) for branch, fingers in devices.items()}
    sources = sorted(device.piece("s") for device in devices["m1"])
    progress(f"{case}: fingers {counts}, M1 source pieces {sources}")
    assert counts == {"m1": 2, "m2": 1, "m3": 2}
    assert {device.terminal("s") for device in devices["m1"]} == {"src"}
    assert sources == ["src__a2t0", "src__a2t1"]
    assert [device.name for device in devices["m3"] if device.reversed] == ["x7"]
    assert devices["m3"][1].piece("s") == "vss__a3t3"


@pytest.mark.parametrize("case", RC_CASES)
def test_break_cuts_every_reference_gate(case, tmp_path, progress):
    netlist = spice.parse(CASES / case)
    found = loop.find_break(netlist)
    gates = [device.piece("g") for device in found.devices]
    progress(f"{case}: gate {found.gate}, drain {found.drain}, gate pieces {gates}")
    assert (found.gate, found.drain) == ("xbias_mirror3", "xbias_zrep")
    assert gates == ["xbias_mirror3__a14t1", "xbias_mirror3__a14t2"]

    # Read the broken copy back: both fingers moved, fed from the first one's piece
    path = tmp_path / "broken.spice"
    path.write_text(loop.write_broken(netlist, found))
    devices = spice.parse(path).flatten("lna_core")
    references = spice.mos(devices, "sg13_lv_nmos", drain=found.drain, source="vss")
    feed = [device for device in devices if device.name == loop.DRIVE]
    assert not spice.mos(devices, "sg13_lv_nmos", gate=found.gate, drain=found.drain)
    assert {device.terminal("g") for device in references} == {loop.BREAK_NODE}
    assert len(feed) == 1 and feed[0].nodes[1] == gates[0]


@pytest.mark.parametrize("case, source", [("core_rc_vss.spice", "vss"),
                                          ("core_rc_src.spice", "src")])
def test_finds_m1_reference_by_shape(case, source, progress):
    netlist = spice.parse(CASES / case)
    devices = spice.core_devices(netlist)
    reference = spice.m1_reference(netlist.flatten("lna_core"), devices["m1"])
    checks = checks_of(CASES / case)
    on_vss = "x10" in by_device(checks.drops["vss_drop_mv"])
    progress(f"{case}: reference {[device.name for device in reference]} with its source on "
             f"{reference[0].terminal('s')}, in the vss drop: {on_vss}")
    assert [device.name for device in reference] == ["x10"]
    assert reference[0].terminal("s") == source
    assert on_vss == (source == "vss")
    assert "x10" not in by_device(checks.drops["src_drop_mv"])


def test_probes_name_the_pieces(progress):
    checks = checks_of(CASES / "core_rc_vss.spice")
    src, vss, vdd = (checks.drops[f"{net}_drop_mv"] for net in ("src", "vss", "vdd"))
    nodes = checks.voltages
    progress(f"ports {nodes[src.port]}, {vss.port}, {nodes[vdd.port]}; "
             f"R_O head {nodes[by_device(vdd)['x8']]}")
    assert nodes[src.port] == "xdut.src"
    assert vss.port is None
    assert nodes[vdd.port] == "vdd"
    assert {device: nodes[name] for device, name in src.pieces} == {
        "x1": "xdut.xcore.src__a2t0", "x2": "xdut.xcore.src__a2t1"}
    assert {device: nodes[name] for device, name in vss.pieces} == {
        "x6": "xdut.xcore.vss__a3t2", "x7": "xdut.xcore.vss__a3t3",
        "x25": "xdut.xcore.vss__a3t6", "x26": "xdut.xcore.vss__a3t7",
        "x10": "xdut.xcore.vss__a3t4"}
    assert {device: nodes[name] for device, name in vdd.pieces} == {
        "x8": "xdut.xcore.vdd__a8t0", "x13": "xdut.xcore.vdd__a8t1",
        "x14": "xdut.xcore.vdd__a8t2", "x15": "xdut.xcore.vdd__a8t3"}

    # Print every probe by its own name in the deck
    lines, names = drops.probes(checks)
    assert f"let {src.port} = v(xdut.src)" in lines
    assert not any("v(0)" in line for line in lines)
    assert len(names) == len(set(names)) == len(nodes) + len(checks.currents)


def printed_levels(checks, levels, order):
    # Give the pieces of each drop their levels, in the order asked
    printed = {checks.drops["src_drop_mv"].port: 0.0012,
               checks.drops["vdd_drop_mv"].port: 1.2}
    for figure, values in levels.items():
        drop = checks.drops[figure]
        base = printed.get(drop.port, 0.0)
        names = [name for _, name in drop.pieces][::order]
        for name, value in zip(names, values):
            printed[name] = base + value
    return printed


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("case, vss_worst", [("core_rc_vss.spice", 25.0),
                                             ("core_rc_src.spice", 20.0)])
def test_worst_drop(case, vss_worst, order, progress):
    checks = checks_of(CASES / case)
    levels = {"src_drop_mv": [0.003, -0.005],
              "vss_drop_mv": [0.012, 0.020, 0.008, 0.009, 0.025],
              "vdd_drop_mv": [-0.010, -0.015, -0.004, -0.006]}
    printed = printed_levels(checks, levels, order)
    for name in checks.currents:
        printed[name] = 1e-3
    result = drops.figures(checks, printed)
    progress(f"{case}, order {order}: src {result['src_drop_mv']:.3f} mV, "
             f"vss {result['vss_drop_mv']:.3f} mV, vdd {result['vdd_drop_mv']:.3f} mV")
    assert result["src_drop_mv"] == pytest.approx(5.0)
    assert result["vss_drop_mv"] == pytest.approx(vss_worst)
    assert result["vdd_drop_mv"] == pytest.approx(15.0)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("reference, expected", [(0.75e-3, 100 * (5.6 / 5.25 - 1)),
                                                 (0.85e-3, 100 * (1 - 5.6 / 5.95))])
def test_mirror_error(reference, expected, order, progress):
    checks = checks_of(CASES / "core_rc_vss.spice")
    m1, m3 = checks.mirrors["m1_mirror_error_pct"], checks.mirrors["m3_mirror_error_pct"]
    printed = {name: 0.0 for name in checks.voltages}

    # Turned fingers print a negative current
    printed.update(zip(m1.mirror[::order], [3.0e-3, -2.6e-3]))
    printed.update(zip(m1.reference, [reference]))
    printed.update(zip(m3.mirror[::order], [1.6e-3, -1.9e-3]))
    printed.update(zip(m3.reference[::order], [0.9e-3, -0.8e-3]))
    result = drops.figures(checks, printed)
    progress(f"order {order}, reference {reference * 1e3:.2f} mA: M1 ratio {m1.ratio}, "
             f"{result['m1_mirror_error_pct']:.3f}%; M3 ratio {m3.ratio}, "
             f"{result['m3_mirror_error_pct']:.3f}%")
    assert (m1.ratio, m3.ratio) == (7, 2)
    assert result["m1_mirror_error_pct"] == pytest.approx(expected)
    assert result["m3_mirror_error_pct"] == pytest.approx(100 * (3.5 / 3.4 - 1))


@pytest.mark.parametrize("line, message", [
    ("X10 xbias_x1 xbias_ref1__a9t0 vss__a3t4 vss__a3t4 sg13_lv_nmos w=9u l=0.13u", "whole number"),
    ("X26 vss__a3t7 xbias_mirror3__a14t2 xbias_zrep__a13t3 vss sg13_lv_nmos w=17u l=0.13u",
     "whole number"),
    ("X10 xbias_x1 xbias_ref1__a9t0 vss__a3t4 vss__a3t4 sg13_lv_nmos w={wref} l=0.13u",
     "not a number"),
])
def test_mirror_ratio_must_be_whole(line, message, tmp_path, progress):
    path = edited(tmp_path, "core_rc_vss.spice", {line.split()[0]: line})
    with pytest.raises(spice.NetlistError) as error:
        checks_of(path)
    progress(f"{line.split()[0]} {line.split()[6]}: {error.value}")
    assert message in str(error.value)


@pytest.mark.parametrize("removed, message", [
    ({"X12": None}, "no M1 reference"),
    ({"X10": None}, "no M1 reference"),
    ({"X8": None}, "no R_O"),
    ({"X13": None}, "no PMOS mirror"),
    ({".subckt": ".subckt lna_core p1 p2 sec gate src pk rf_out band band_first iref vdd_a vss"},
     "no port vdd"),
])
def test_missing_part_fails(removed, message, tmp_path, progress):
    path = edited(tmp_path, "core_rc_vss.spice", removed)
    with pytest.raises(spice.NetlistError) as error:
        checks_of(path)
    progress(f"without {', '.join(removed)}: {error.value}")
    assert message in str(error.value)


def test_missing_value_fails(progress):
    checks = checks_of(CASES / "core_rc_src.spice")
    printed = {name: 0.001 for name in list(checks.voltages) + list(checks.currents)}
    name = checks.drops["vdd_drop_mv"].pieces[0][1]
    del printed[name]
    with pytest.raises(MeasureError) as error:
        drops.figures(checks, printed)
    progress(f"without {name}: {error.value}")
    assert name in str(error.value)


def test_dead_reference_fails(progress):
    checks = checks_of(CASES / "core_rc_src.spice")
    printed = {name: 0.001 for name in list(checks.voltages) + list(checks.currents)}
    for name in checks.mirrors["m1_mirror_error_pct"].reference:
        printed[name] = 0.0
    with pytest.raises(MeasureError) as error:
        drops.figures(checks, printed)
    progress(f"reference off: {error.value}")
    assert "no current" in str(error.value)


@pytest.mark.parametrize("case", ["core_hierarchy.spice", "core_extracted.spice"])
def test_old_cases_have_no_m1_reference(case, progress):
    # These cores predate the M1 reference, and their R_b feeds g1 from long-channel devices
    netlist = spice.parse(CASES / case)
    devices = spice.core_devices(netlist)
    with pytest.raises(spice.NetlistError) as error:
        spice.m1_reference(netlist.flatten("lna_core"), devices["m1"])
    progress(f"{case}: {error.value}")
    assert "no M1 reference" in str(error.value)


def test_command_fails_on_missing_reference(measure, tmp_path, progress):
    path = edited(tmp_path, "core_rc_vss.spice", {"X12": None})
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    result = measure("loop", None, env={"SIGNOFF_DIR": str(tmp_path),
                                        "SIGNOFF_HEADER": str(header),
                                        "SIGNOFF_NETLIST": str(path)})
    progress(f"no R_b: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "no M1 reference" in result.stderr
    assert not result.stdout.strip()
