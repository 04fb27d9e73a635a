# Settings shared by the first-band scratch scripts

import numpy as np

from rfmeasure import MeasureError, pin_setting

FIRST_HZ = {0: 0.9e9, 1: 0.8e9}


def first_centre(band, first):
    # With band high the pins decode to 0.9 GHz whatever band_first is
    return FIRST_HZ[first if band == 0 else 0]


def first_setting(value):
    return pin_setting(value, "SIGNOFF_BAND_FIRST", "--band-first", "first band setting")


def least_point(values, frequency, name, refine=True):
    # Take the grid minimum, refined by a parabola through it and its neighbours
    if len(values) < 3 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} has no finite values to search")
    index = int(np.argmin(values))
    if index in (0, len(values) - 1):
        raise MeasureError(f"{name} has its minimum at the edge of its window "
                           f"({frequency[index] / 1e9:.3f} GHz), so the band has no minimum there")
    left, middle, right = values[index - 1:index + 2]
    if not refine:
        return float(middle), float(frequency[index])
    bend = left - 2 * middle + right
    shift = 0.5 * (left - right) / bend if bend > 0 else 0.0
    step = frequency[index + 1] - frequency[index]
    return float(middle), float(frequency[index] + shift * step)
