# Supply power measurement tests

import numpy as np
import pytest

VDD = 1.2
IDD = 4.2e-3
RIPPLE = 50e-6
START = 1.05e-6
STOP = 1.85e-6


def time_grid():
    # Mix random steps with the ripple corners, which must be on the grid
    steps = np.random.default_rng(290).uniform(0.5e-9, 2e-9, 1600)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    corners = np.arange(0.9e-6, 2.0e-6 + 1e-12, 0.1e-6)
    time = np.union1d(time[time < 2e-6], corners)
    assert not np.any(np.isclose(time, START, rtol=0, atol=1e-12))
    return time


def settled_current(time):
    # Start up, then a triangle ripple with its corners every 100 ns from 0.9 us
    startup = IDD * (1 - np.exp(-time / 50e-9))
    phase = np.round((time - 0.9e-6) / 0.1e-6)
    corner = np.abs(time - 0.9e-6 - phase * 0.1e-6) < 1e-13
    triangle = np.interp(time, time[corner],
                         RIPPLE * (1 - 2 * (np.arange(corner.sum()) % 2)))
    return np.where(time < 0.9e-6, startup, IDD + triangle)


def write_power(folder, wrdata_file, current):
    time = time_grid()
    wrdata_file(folder / "power_op.txt", "vdd", [VDD],
                [("v(vdd)", [VDD]), ("i(vdd)", [-IDD])])
    wrdata_file(folder / "power_tran.txt", "time", time,
                [("v(vdd)", np.full_like(time, VDD)), ("i(vdd)", -current(time))])


def test_settled_window(tmp_path, wrdata_file, measure, figures, progress):
    write_power(tmp_path, wrdata_file, settled_current)
    result = figures(measure("power", tmp_path, "--start", START, "--stop", STOP))
    progress(f"settled window: power_mw {result['power_mw']:.6f}, "
             f"idd_avg_ma {result['idd_avg_ma']:.6f}, idd_op_ma {result['idd_op_ma']:.6f}")
    assert result["power_mw"] == pytest.approx(VDD * IDD * 1e3, rel=1e-6)
    assert result["idd_avg_ma"] == pytest.approx(IDD * 1e3, rel=1e-6)
    assert result["idd_op_ma"] == pytest.approx(IDD * 1e3, rel=1e-6)


@pytest.mark.parametrize("excess, passes", [(0.018, True), (0.03, False)])
def test_settling_window(excess, passes, tmp_path, wrdata_file, measure, progress):
    # Let the current fall linearly to the operating point over the window, so that its
    # average is excess / 2 above it
    def settling_current(time):
        fraction = np.clip((STOP - time) / (STOP - START), 0, None)
        return IDD * (1 + excess * fraction)

    write_power(tmp_path, wrdata_file, settling_current)
    result = measure("power", tmp_path, "--start", START, "--stop", STOP)
    progress(f"current {100 * excess / 2:g} % above the operating point: exit "
             f"{result.returncode} {result.stderr.strip()}")
    if passes:
        assert result.returncode == 0, result.stderr
        average = float(result.stdout.split("idd_avg_ma =")[1].split()[0])
        assert average == pytest.approx(IDD * 1e3 * (1 + excess / 2), rel=1e-6)
    else:
        assert result.returncode != 0
        assert "settling" in result.stderr
        assert result.stdout == ""
