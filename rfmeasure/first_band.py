# First-band figures and the pin decode

import math

import numpy as np

from rfmeasure import (FIRST_HZ, MeasureError, band_setting, decibels, grid_index, parser,
                       pin_setting, read_sweeps, report, run, run_folder)
from rfmeasure import wrdata
from rfmeasure.noise import noise_factor

FIRST_SEARCH_HZ = (0.6e9, 1.2e9)
VCTL_FRACTION = {0: 0.9, 1: 0.1}


def first_centre(band, band_first):
    # With band high the pins decode to 0.9 GHz whatever band_first is
    return FIRST_HZ[band_first if band == 0 else 0]


def expected_levels(band, band_first):
    # vctl and vfirst as fractions of vdd
    return {"vctl": VCTL_FRACTION[band], "vfirst": float(band_first == 1 and band == 0)}


def least_point(values, frequency, name):
    if len(values) < 3 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} has no finite values to search")
    index = int(np.argmin(values))
    if index in (0, len(values) - 1):
        raise MeasureError(f"{name} has its minimum at the edge of its window "
                           f"({frequency[index] / 1e9:.3f} GHz), so the band has no minimum there")
    return float(values[index]), float(frequency[index])


def match_figures(folder, band, band_first):
    forward, _, frequency = read_sweeps(folder, "sp_fwd.txt", "sp_rev.txt")
    s11 = 2 * forward.complex("v(rf_in)") - 1
    s21 = 2 * forward.complex("v(rf_out)")
    centre = first_centre(band, band_first)

    # Find the first band's S11 minimum in its own window
    low = grid_index(frequency, FIRST_SEARCH_HZ[0], forward.path)
    high = grid_index(frequency, FIRST_SEARCH_HZ[1], forward.path)
    _, hertz = least_point(np.abs(s11[low:high + 1]), frequency[low:high + 1], "first-band S11")

    # Read the figures at the selected centre
    point = grid_index(frequency, centre, forward.path)
    return {
        "s21_first_db": decibels(abs(s21[point])),
        "s11_first_db": decibels(abs(s11[point])),
        "s11_first_min_ghz": hertz / 1e9,
        "s11_first_min_offset_pct": 100 * (hertz - centre) / centre,
    }


def decode_figures(folder, band, band_first):
    # Compare the control nodes' operating point with their decoded levels
    table = wrdata.read(folder / "control_op.txt")
    supply = table.real("v(vdd)")
    if len(supply) != 1 or not supply[0] > 0:
        raise MeasureError(f"{table.path}: expected one operating point with vdd above 0 V")
    vdd = float(supply[0])
    figures = {}
    errors = []
    for net, fraction in expected_levels(band, band_first).items():
        level = float(table.real(f"v(xdut.xcore.{net})")[0])
        figures[f"{net}_v"] = level
        errors.append(abs(level / vdd - fraction))
    figures["control_error_pct"] = 100 * max(errors)
    return figures


def noise_figures(folder, band, band_first, resistance):
    noise, gain, frequency = read_sweeps(folder, "nf_noise.txt", "nf_gain.txt")
    factor = noise_factor(noise.real("onoise_spectrum"), gain.complex("v(rf_out)"), resistance)
    value = factor[grid_index(frequency, first_centre(band, band_first), noise.path)]
    if not value > 0:
        raise MeasureError(f"{noise.path}: noise factor at the first band's centre is {value}")
    return {"nf_first_db": 10 * math.log10(value)}


def measure():
    options = parser("Figures at the selected first band and the control nodes' levels")
    options.add_argument("kind", choices=["sp", "nf"], help="the bench whose output is read")
    options.add_argument("--band", help="band pin, 0 or 1 (default: $SIGNOFF_BAND)")
    options.add_argument("--band-first", help="band_first pin, 0 or 1 (default: $SIGNOFF_BAND_FIRST)")
    options.add_argument("--rs", type=float, default=50.0, help="source resistance, ohm")
    args = options.parse_args()
    folder = run_folder(args.dir)
    band = band_setting(args.band)
    band_first = pin_setting(args.band_first, "SIGNOFF_BAND_FIRST", "--band-first",
                             "band_first setting")

    if args.kind == "sp":
        figures = match_figures(folder, band, band_first)
        figures.update(decode_figures(folder, band, band_first))
    else:
        figures = noise_figures(folder, band, band_first, args.rs)
    report(figures)


if __name__ == "__main__":
    run(measure)
