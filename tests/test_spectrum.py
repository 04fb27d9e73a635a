# Output spectrum tests

import numpy as np
import pytest

from rfmeasure import MeasureError
from rfmeasure.tones import spectrum

START = 10e-9
LENGTH = 200e-9


def time_grid():
    # Draw steps between 2 ps and 5 ps from a fixed seed, with one repeated point
    steps = np.random.default_rng(1880).uniform(2e-12, 5e-12, 120000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < 250e-9]
    return np.insert(time, 5000, time[5000])


@pytest.mark.parametrize("larger", ["0.9 GHz", "1.88 GHz"])
def test_two_tones(larger, progress):
    time = time_grid()
    fixed, second = (3e-3, 1e-3) if larger == "0.9 GHz" else (1e-3, 3e-3)
    values = (0.3 + fixed * np.cos(2 * np.pi * 0.9e9 * time + 0.4)
              + second * np.sin(2 * np.pi * 1.88e9 * time))
    frequency, amplitude = spectrum("two tones", time, values, START, LENGTH)
    bin_fixed = np.argmin(np.abs(frequency - 0.9e9))
    bin_second = np.argmin(np.abs(frequency - 1.88e9))
    others = np.delete(amplitude[1:], [bin_fixed - 1, bin_second - 1])
    progress(f"larger at {larger}: {amplitude[bin_fixed]:.6g} V at 0.9 GHz, "
             f"{amplitude[bin_second]:.6g} V at 1.88 GHz, largest other bin {others.max():.3g} V")

    # Check the 5 MHz bins, the DC level and each tone's peak amplitude
    assert frequency[1] == pytest.approx(5e6, rel=1e-9)
    assert frequency[bin_fixed] == pytest.approx(0.9e9, rel=1e-9)
    assert frequency[bin_second] == pytest.approx(1.88e9, rel=1e-9)
    assert amplitude[0] == pytest.approx(0.3, rel=1e-6)
    assert amplitude[bin_fixed] == pytest.approx(fixed, rel=2e-3)
    assert amplitude[bin_second] == pytest.approx(second, rel=2e-3)
    assert others.max() < 1e-2 * min(fixed, second)


def test_window_outside_data(progress):
    time = time_grid()
    with pytest.raises(MeasureError) as error:
        spectrum("short run", time, np.zeros_like(time), 100e-9, LENGTH)
    progress(f"window past the end: {error.value}")


def test_time_decreases(progress):
    time = time_grid()
    time[7000], time[7001] = time[7001], time[7000]
    with pytest.raises(MeasureError) as error:
        spectrum("garbled run", time, np.zeros_like(time), START, LENGTH)
    progress(f"time decreases: {error.value}")
