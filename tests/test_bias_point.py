# Core device finding and bias point figures

from pathlib import Path

import pytest

from rfmeasure import bias_point
from rfmeasure import netlist as spice

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("case", ["core_hierarchy.spice", "core_extracted.spice"])
def test_finds_every_finger(case, progress):
    devices = spice.core_devices(spice.parse(CASES / case))
    counts = {branch: len(fingers) for branch, fingers in devices.items()}
    progress(f"{case}: fingers {counts}")
    assert counts == {"m1": 2, "m2": 1, "m3": 2}
    assert {device.terminal("d") for device in devices["m1"]} == {"m1d"}
    assert {device.terminal("s") for device in devices["m2"]} == {"m1d"}
    assert {device.terminal("d") for device in devices["m3"]} == {"out"}


def test_reversed_fingers_read_forward(progress):
    flat = spice.core_devices(spice.parse(CASES / "core_extracted.spice"))
    turned = {branch: [device.name for device in fingers if device.reversed]
              for branch, fingers in flat.items()}
    progress(f"fingers read with drain and source exchanged: {turned}")
    assert turned == {"m1": ["x3"], "m2": [], "m3": ["x8"]}


@pytest.mark.parametrize("order", [1, -1])
def test_reversed_finger_signs(order, progress):
    # A turned finger printed with negative ids and vds must count as a forward one
    forward = spice.Device([], "x1", "sg13_lv_nmos", ["d", "g", "s", "b"], ["d", "g", "s", "b"],
                           {}, "lna_core", 1)
    fingers = [forward, forward.turned()][::order]
    devices = {"m1": fingers, "m2": [forward], "m3": [forward]}
    values = {False: (2e-3, 0.40), True: (-3e-3, -0.30)}
    printed = {"idd": 0.01, "m2_0_ids": 1e-3, "m2_0_vds": 0.5, "m2_0_vdss": 0.2,
               "m3_0_ids": 1e-3, "m3_0_vds": 0.5, "m3_0_vdss": 0.2}
    for index, device in enumerate(fingers):
        current, vds = values[device.reversed]
        printed.update({f"m1_{index}_ids": current, f"m1_{index}_vds": vds,
                        f"m1_{index}_vdss": 0.18})
    result = bias_point.figures(devices, printed)
    progress(f"order {order}: m1 {result['m1_ids_ma']:.3f} mA, {result['m1_headroom_v']:.3f} V")
    assert result["m1_ids_ma"] == pytest.approx(5.0)
    assert result["m1_headroom_v"] == pytest.approx(0.12)


def test_simulator_names(progress):
    hierarchy = spice.core_devices(spice.parse(CASES / "core_hierarchy.spice"))
    flat = spice.core_devices(spice.parse(CASES / "core_extracted.spice"))
    first = spice.operating_vector(hierarchy["m1"][0], "xdut.xcore", "ids")
    second = spice.operating_vector(flat["m3"][0], "xdut.xcore", "vdss")
    progress(f"vectors {first} and {second}")
    assert first == "@n.xdut.xcore.xstage.xm1_1.nsg13_lv_nmos[ids]"
    assert second == "@n.xdut.xcore.x5.nsg13_lv_nmos[vdss]"


@pytest.mark.parametrize("removed, message", [
    ("X5 ", "net out"),
    ("X2 ", "M2"),
])
def test_missing_device_fails(removed, message, tmp_path, progress):
    text = (CASES / "core_extracted.spice").read_text().splitlines()
    kept = [line for line in text if not line.startswith(removed)]
    if removed == "X5 ":
        kept = [line for line in kept
                if not line.startswith(("X6 ", "X7 ", "X8 "))]
    path = tmp_path / "core.spice"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(spice.NetlistError) as error:
        spice.core_devices(spice.parse(path))
    progress(f"without {removed.strip()}: {error.value}")
    assert message in str(error.value)


def test_garbled_netlist_fails(tmp_path, progress):
    path = tmp_path / "core.spice"
    path.write_text(".subckt lna_core a b\nX1 a b sg13_lv_nmos w=1u\n")
    with pytest.raises(spice.NetlistError) as error:
        spice.core_devices(spice.parse(path))
    progress(f"unterminated subcircuit: {error.value}")
    assert ".ends" in str(error.value)


@pytest.mark.parametrize("order", [1, -1])
def test_least_headroom_and_summed_current(order, progress):
    # Unequal fingers in both orders: the headroom is the least, the current the sum
    devices = {"m1": [None, None], "m2": [None], "m3": [None, None]}
    printed = {"idd": 0.0112}
    fingers = [("m1", [(2e-3, 0.40, 0.20), (3e-3, 0.35, 0.21)]),
               ("m2", [(5e-3, 0.50, 0.20)]),
               ("m3", [(1e-3, 0.60, 0.15), (2.5e-3, 0.70, 0.15)])]
    for branch, values in fingers:
        for index, (current, vds, vdss) in enumerate(values[::order]):
            printed.update({f"{branch}_{index}_ids": current, f"{branch}_{index}_vds": vds,
                            f"{branch}_{index}_vdss": vdss})
    result = bias_point.figures(devices, printed)
    progress(f"order {order}: m1 {result['m1_ids_ma']:.3f} mA, "
             f"{result['m1_headroom_v']:.3f} V; m3 {result['m3_headroom_v']:.3f} V")
    assert result["m1_ids_ma"] == pytest.approx(5.0)
    assert result["m1_headroom_v"] == pytest.approx(0.14)
    assert result["m2_headroom_v"] == pytest.approx(0.30)
    assert result["m3_ids_ma"] == pytest.approx(3.5)
    assert result["m3_headroom_v"] == pytest.approx(0.45)
    assert result["idd_total_ma"] == pytest.approx(11.2)


def test_command_without_signoff_fails(measure, progress):
    result = measure("loop", None)
    progress(f"no signoff settings: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr or "SIGNOFF_HEADER" in result.stderr


def test_sp_replica_follows_output_load(progress):
    # The sp and power benches read M3's current from a copy of R_O, which must keep R_O's geometry
    root = Path(__file__).resolve().parents[1]
    buffer = spice.parse(root / "circuit" / "lna_buffer.spice").subcircuits["lna_buffer"]
    load = [element for element in buffer.elements
            if element.model == "rppd" and element.nodes[:2] == ["vdd", "out"]]
    assert len(load) == 1
    deck = [line.split() for line in
            (root / "benches" / "branch_currents.inc").read_text().splitlines()]
    copy = [words for words in deck if words and words[0].lower() == "xrep"]
    assert len(copy) == 1
    geometry = {word.split("=")[0]: word.split("=")[1] for word in copy[0] if "=" in word}
    progress(f"R_O {load[0].params}, copy {geometry}")
    for key in ("w", "l", "b"):
        assert geometry[key] == load[0].params[key]
