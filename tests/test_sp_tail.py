# Tail match shift measurement tests

import numpy as np
import pytest

FREQUENCY = np.linspace(0.6e9, 2.4e9, 901)
WIDTH_HZ = 40e6

# S11 minima (GHz) of each decoded state, settled and with rf_in at -0.13 V and +0.13 V
MINIMA = {
    "00": {0.0: (0.897, 1.602), -0.13: (0.8976, 1.6022), 0.13: (0.896, 1.6018)},
    "10": {0.0: (0.925, 1.895), -0.13: (0.9256, 1.8968), 0.13: (0.924, 1.892)},
    "01": {0.0: (0.829, 1.586), -0.13: (0.8292, 1.5862), 0.13: (0.8291, 1.5858)},
}


def s11_curve(first_ghz, second_ghz):
    # Dip the reflection to 0.1 at each minimum, far enough apart not to pull each other
    dip = sum(np.exp(-((FREQUENCY - 1e9 * centre) / WIDTH_HZ) ** 2)
              for centre in (first_ghz, second_ghz))
    return (1 - 0.9 * dip) * np.exp(-1j * FREQUENCY / 1e9)


def write_sweeps(folder, wrdata_file, minima=MINIMA, skip=None):
    for state, levels in minima.items():
        for level, (first, second) in levels.items():
            if (state, level) == skip:
                continue
            s11 = s11_curve(first, second)
            wrdata_file(folder / f"sp_tail_{state}_{level:g}.txt", "frequency", FREQUENCY,
                        [("v(rf_in)", (s11 + 1) / 2)])


def shift(state, level, band):
    return 100 * (MINIMA[state][level][band] / MINIMA[state][0.0][band] - 1)


def test_known_minima(tmp_path, wrdata_file, measure, figures, progress):
    write_sweeps(tmp_path, wrdata_file)
    result = figures(measure("sp_tail", tmp_path))
    progress(f"known minima: s11_first_shift_pct {result['s11_first_shift_pct']:.4f}, "
             f"s11_second_shift_pct {result['s11_second_shift_pct']:.4f}")
    for state in MINIMA:
        for band, name in enumerate(("first", "second")):
            assert result[f"s11_{name}_min_{state}_ghz"] == pytest.approx(
                MINIMA[state][0.0][band], abs=2e-4)
            for level, sign in ((-0.13, "minus"), (0.13, "plus")):
                assert result[f"s11_{name}_shift_{state}_{sign}_pct"] == pytest.approx(
                    shift(state, level, band), abs=0.02), (state, name, sign)

    # Keep the sign of the largest shift in each band
    assert result["s11_first_shift_pct"] == pytest.approx(shift("10", 0.13, 0), abs=0.02)
    assert result["s11_second_shift_pct"] == pytest.approx(shift("10", 0.13, 1), abs=0.02)


@pytest.mark.parametrize("order", ["minus_largest", "plus_largest"])
def test_largest_in_both_orders(order, tmp_path, wrdata_file, measure, figures, progress):
    # Move the new state's first band 1% up on one side of the tail and 0.5% down on the other
    big, small = (-0.13, 0.13) if order == "minus_largest" else (0.13, -0.13)
    minima = {state: dict(levels) for state, levels in MINIMA.items()}
    minima["01"][big] = (0.829 * 1.01, 1.586)
    minima["01"][small] = (0.829 * 0.995, 1.586)
    write_sweeps(tmp_path, wrdata_file, minima=minima)
    result = figures(measure("sp_tail", tmp_path))
    progress(f"{order}: s11_first_shift_pct {result['s11_first_shift_pct']:.4f}")
    assert result["s11_first_shift_pct"] == pytest.approx(1.0, abs=0.02)
    sign = "minus" if small < 0 else "plus"
    assert result[f"s11_first_shift_01_{sign}_pct"] == pytest.approx(-0.5, abs=0.02)


def test_missing_settled_sweep(tmp_path, wrdata_file, measure, progress):
    write_sweeps(tmp_path, wrdata_file, skip=("01", 0.0))
    result = measure("sp_tail", tmp_path)
    progress(f"no settled sweep: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "state 01 needs a sweep at rf_in 0 V" in result.stderr
    assert result.stdout == ""


def test_garbled_name(tmp_path, wrdata_file, measure, progress):
    write_sweeps(tmp_path, wrdata_file)
    (tmp_path / "sp_tail_01_0.13.txt").rename(tmp_path / "sp_tail_01_tail.txt")
    result = measure("sp_tail", tmp_path)
    progress(f"level not a number: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "'tail' is not a number" in result.stderr


def test_minimum_outside_search(tmp_path, wrdata_file, measure, progress):
    # Push the second band just past 2.4 GHz, out of its search window
    minima = {state: dict(levels) for state, levels in MINIMA.items()}
    minima["00"][0.13] = (0.896, 2.43)
    write_sweeps(tmp_path, wrdata_file, minima=minima)
    result = measure("sp_tail", tmp_path)
    progress(f"no second minimum: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "edge of its search" in result.stderr


def test_real_column(tmp_path, wrdata_file, measure, progress):
    write_sweeps(tmp_path, wrdata_file)
    wrdata_file(tmp_path / "sp_tail_10_0.txt", "frequency", FREQUENCY,
                [("v(rf_in)", np.abs(s11_curve(0.925, 1.895)))])
    result = measure("sp_tail", tmp_path)
    progress(f"real v(rf_in): exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "complex" in result.stderr


def test_no_sweeps(tmp_path, measure, progress):
    result = measure("sp_tail", tmp_path)
    progress(f"no sweeps: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "state 00 needs a sweep" in result.stderr
