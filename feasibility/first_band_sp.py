# First-band match of the movable first band, a scratch analysis

import numpy as np

from rfmeasure import (SECOND_HZ, band_setting, decibels, grid_index, parser,
                       read_sweeps, report, run, run_folder)
from feasibility.first_band_common import first_centre, first_setting, least_point

FIRST_SEARCH_HZ = (0.6e9, 1.2e9)
SECOND_SEARCH_HZ = (1.2e9, 2.4e9)
LOW_HZ = 0.8e9


def measure():
    options = parser("First-band S11 minimum and the figures at 0.8 GHz from sp_fwd.txt")
    options.add_argument("--band", help="second band setting (default: $SIGNOFF_BAND)")
    options.add_argument("--band-first", help="first band setting (default: $SIGNOFF_BAND_FIRST)")
    args = options.parse_args()
    folder = run_folder(args.dir)
    band = band_setting(args.band)
    first = first_setting(args.band_first)

    # Convert node voltages to S11 and S21 for a 1 V source EMF
    forward, _, frequency = read_sweeps(folder, "sp_fwd.txt", "sp_rev.txt")
    s11 = 2 * forward.complex("v(rf_in)") - 1
    s21 = 2 * forward.complex("v(rf_out)")
    magnitude = np.abs(s11)

    # Find each band's S11 minimum on the grid, in its own window
    # rfmeasure.sparams prints the second band's frequency and offset, so only its depth is added.
    figures = {}
    for name, window, centre in (("first", FIRST_SEARCH_HZ, first_centre(band, first)),
                                 ("second", SECOND_SEARCH_HZ, SECOND_HZ[band])):
        low = grid_index(frequency, window[0], forward.path)
        high = grid_index(frequency, window[1], forward.path)
        depth, hertz = least_point(magnitude[low:high + 1], frequency[low:high + 1],
                                   f"{name}-band S11", refine=False)
        if name == "first":
            figures["s11_first_min_ghz"] = hertz / 1e9
            figures["s11_first_min_offset_pct"] = 100 * (hertz - centre) / centre
        figures[f"s11_{name}_min_db"] = decibels(depth)

    # Read the figures at the selected first-band centre and at 0.8 GHz
    centre = grid_index(frequency, first_centre(band, first), forward.path)
    low = grid_index(frequency, LOW_HZ, forward.path)
    figures["s21_first_db"] = decibels(abs(s21[centre]))
    figures["s11_first_db"] = decibels(abs(s11[centre]))
    figures["s21_low_db"] = decibels(abs(s21[low]))
    figures["s11_low_db"] = decibels(abs(s11[low]))
    report(figures)


if __name__ == "__main__":
    run(measure)
