# Varactor measurement tests

import math
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"

GRID_HZ = np.linspace(0.8e9, 1.88e9, 217)
POINTS_MHZ = (800, 900, 1575, 1880)


def series_rc(hertz, resistance, capacitance):
    return resistance + 1 / (2j * math.pi * hertz * capacitance)


def parallel(first, second):
    return first * second / (first + second)


def write_levels(wrdata_file, folder, elements):
    # Write one series element between p1 and p2 per level, with ctl on p2
    for level, (resistance, capacitance) in elements.items():
        impedance = series_rc(GRID_HZ, resistance, capacitance)
        current = 1 / (100 + impedance)
        near, far = 1 - 50 * current, 50 * current
        wrdata_file(folder / f"varactor_fwd_{level}.txt", "frequency", GRID_HZ,
                    [("v(p1)", near), ("v(p2)", far), ("v(ctl)", far), ("i(vsense)", current)])
        wrdata_file(folder / f"varactor_rev_{level}.txt", "frequency", GRID_HZ,
                    [("v(p1)", far), ("v(p2)", near), ("v(ctl)", near)])
        wrdata_file(folder / f"varactor_well_{level}.txt", "p1", [1e-9],
                    [("well_f", [0.1e-12 + level * 1e-15]), ("ctl_v", [level * 0.012])])


@pytest.mark.parametrize("level, resistance, capacitance", [(10, 6.0, 0.5e-12),
                                                             (90, 4.0, 1.2e-12)])
def test_series_rc(level, resistance, capacitance, tmp_path, simulate, measure, figures,
                   progress):
    simulate(CASES / "varactor_rc.cir", tmp_path)
    result = figures(measure("varactor", tmp_path, "--levels", "10,90"))
    progress(f"series R-C at {level}%: array_c_pf {result[f'array_c_pf_{level}pct_900mhz']:.6f}"
             f", array_esr_ohm {result[f'array_esr_ohm_{level}pct_1880mhz']:.6f}")

    for mhz in POINTS_MHZ:
        hertz = mhz * 1e6
        array = series_rc(hertz, resistance, capacitance)
        block = 1 / (2j * math.pi * hertz * 8e-12)
        beside = 1 / (2j * math.pi * hertz * 1e-12)
        shunt = 2000.0

        # Read back the array on its own, and each side with the other at AC ground
        for part, impedance in (("array", array),
                                ("p1", parallel(beside, array + parallel(block, shunt))),
                                ("p2", parallel(beside, block + parallel(array, shunt)))):
            expected_c = -1 / (2 * math.pi * hertz * impedance.imag) * 1e12
            assert result[f"{part}_c_pf_{level}pct_{mhz}mhz"] == pytest.approx(expected_c,
                                                                                rel=1e-4)
            assert result[f"{part}_esr_ohm_{level}pct_{mhz}mhz"] == pytest.approx(
                impedance.real, rel=1e-4)
            assert result[f"{part}_q_{level}pct_{mhz}mhz"] == pytest.approx(
                -impedance.imag / impedance.real, rel=1e-4)

    assert result[f"array_c_pf_{level}pct_900mhz"] == pytest.approx(capacitance * 1e12,
                                                                     rel=1e-4)
    assert result[f"array_esr_ohm_{level}pct_1880mhz"] == pytest.approx(resistance, rel=1e-4)
    assert result[f"well_c_pf_{level}pct"] == pytest.approx(0.25 if level == 10 else 0.2,
                                                            rel=1e-6)
    assert result["array_c_ratio"] == pytest.approx(2.4, rel=1e-4)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_range_and_worst(order, tmp_path, wrdata_file, measure, figures, progress):
    # Put the largest C, the largest R and the least Q at one end, then at the other
    low, middle, high = (5.0, 0.6e-12), (7.0, 0.9e-12), (3.0, 1.5e-12)
    if order == "falling":
        low, high = high, low
    write_levels(wrdata_file, tmp_path, {0: (50.0, 4e-12), 10: low, 50: middle, 90: high,
                                         100: (0.5, 0.1e-12)})
    result = figures(measure("varactor", tmp_path, "--levels", "0,10,50,90,100"))
    progress(f"{order}: c_max {result['array_c_max_pf']:.4f} pF at "
             f"{result['array_c_max_level_pct']:g}%, esr_max "
             f"{result['array_esr_max_ohm_1880mhz']:.4f} ohm, q_min "
             f"{result['array_q_min_900mhz']:.4f}")

    # Levels outside the taps never count
    largest, smallest = (90, 10) if order == "rising" else (10, 90)
    for part in ("array", "p1", "p2"):
        assert result[f"{part}_c_max_pf"] == pytest.approx(1.5, rel=1e-6)
        assert result[f"{part}_c_max_level_pct"] == largest
        assert result[f"{part}_c_min_pf"] == pytest.approx(0.6, rel=1e-6)
        assert result[f"{part}_c_min_level_pct"] == smallest
        assert result[f"{part}_c_ratio"] == pytest.approx(2.5, rel=1e-6)
        assert result[f"{part}_c_swing_pf"] == pytest.approx(0.9, rel=1e-6)
        assert result[f"{part}_esr_max_ohm_1880mhz"] == pytest.approx(7.0, rel=1e-6)
        assert result[f"{part}_esr_max_level_pct"] == 50

    # Check Q at 0.9 GHz, least at the middle level (28.1 against 58.9 and 39.3)
    omega = 2 * math.pi * 0.9e9
    assert result["array_q_min_900mhz"] == pytest.approx(1 / (omega * 7.0 * 0.9e-12), rel=1e-6)
    assert result["array_q_min_level_pct"] == 50


@pytest.mark.parametrize("order", ["low tap worse", "high tap worse"])
def test_least_q(order, tmp_path, wrdata_file, measure, figures, progress):
    worse, better = (8.0, 1.0e-12), (2.0, 1.0e-12)
    low, high = (worse, better) if order == "low tap worse" else (better, worse)
    write_levels(wrdata_file, tmp_path, {10: low, 90: high})
    result = figures(measure("varactor", tmp_path, "--levels", "10,90"))
    progress(f"{order}: q_min {result['array_q_min_900mhz']:.4f} at "
             f"{result['array_q_min_level_pct']:g}%")

    omega = 2 * math.pi * 0.9e9
    assert result["array_q_min_900mhz"] == pytest.approx(1 / (omega * 8.0 * 1.0e-12), rel=1e-6)
    assert result["array_q_min_level_pct"] == (10 if order == "low tap worse" else 90)
    assert result["array_esr_max_ohm_1880mhz"] == pytest.approx(8.0, rel=1e-6)


@pytest.mark.parametrize("damage", ["missing sweep", "missing well", "garbled sweep",
                                    "empty sweep", "no tap level"])
def test_bad_input(damage, tmp_path, wrdata_file, measure, progress):
    write_levels(wrdata_file, tmp_path, {10: (6.0, 0.5e-12), 90: (4.0, 1.2e-12)})
    levels = "10,90"
    if damage == "missing sweep":
        (tmp_path / "varactor_rev_90.txt").unlink()
    elif damage == "missing well":
        (tmp_path / "varactor_well_10.txt").unlink()
    elif damage == "garbled sweep":
        sweep = tmp_path / "varactor_fwd_10.txt"
        lines = sweep.read_text().splitlines()
        lines[40] = lines[40].replace("e", "x", 1)
        sweep.write_text("\n".join(lines) + "\n")
    elif damage == "empty sweep":
        (tmp_path / "varactor_fwd_90.txt").write_text("")
    else:
        levels = "10,50"

    result = measure("varactor", tmp_path, "--levels", levels)
    progress(f"{damage}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "error" in result.stderr
    assert result.stdout == ""


def test_inductive_element(tmp_path, wrdata_file, measure, progress):
    # A coil in place of the varactor must not read as a negative capacitance
    write_levels(wrdata_file, tmp_path, {10: (6.0, 0.5e-12), 90: (4.0, -1.2e-12)})
    result = measure("varactor", tmp_path, "--levels", "10,90")
    progress(f"inductive: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "not capacitive" in result.stderr
