# Two-tone gain and match across a first-band switch

import numpy as np

from rfmeasure import MeasureError, number_setting, parser, report, run, run_folder
from rfmeasure import wrdata
from rfmeasure.tones import (PIN_CONTRAST_DB, S11_LIMIT_DB, check_tones, response, uniform_grid,
                             window)

TONES = (("first", 0.8e9), ("second", 1.575e9))
GAIN_LIMIT_DB = {"first": 10.0, "second": 7.0}
SIGNALS = ("v(source)", "v(rf_in)", "v(rf_out)", "v(band)", "v(band_first)", "v(vfirst)")
SETTLE_FRACTION = 0.01

# Read vfirst at a window's start as its mean over 10 ns, which holds 8 cycles of the lower
# tone, so that the tones coupled onto the node do not pass for a settling error.
START_SPAN = 10e-9


def pin_mean(path, time, values, start, length):
    return float(np.mean(np.interp(uniform_grid(path, time, start, length), time, values)))


def node_error(path, time, vfirst, start, target, vdd):
    level = pin_mean(path, time, vfirst, start - START_SPAN / 2, START_SPAN)
    return 100 * abs(level - target) / vdd


def measure():
    options = parser("Gain and input match of two tones in two first-band settings "
                     "from tones_first.txt")
    options.add_argument("--first", type=float, required=True, help="first window start, s")
    options.add_argument("--second", type=float, required=True, help="second window start, s")
    options.add_argument("--length", type=float, default=80e-9, help="window length, s")
    options.add_argument("--vdd", help="supply voltage, V (default: $SIGNOFF_VDD)")
    args = options.parse_args()
    folder = run_folder(args.dir)
    vdd = number_setting(args.vdd, "SIGNOFF_VDD", "--vdd")
    if vdd <= 0:
        raise MeasureError(f"--vdd must be positive, not {vdd:g}")
    if args.length <= 0:
        raise MeasureError(f"--length must be positive, not {args.length:g}")
    threshold = vdd / 2

    table = wrdata.read(folder / "tones_first.txt")
    time = table.real("time")
    signals = {name: table.real(name) for name in SIGNALS}
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{table.path}: time decreases")

    # Keep the last of any repeated time points, because interpolation needs rising times
    rising = np.append(np.diff(time) > 0, True)
    time = time[rising]
    signals = {name: values[rising] for name, values in signals.items()}

    # Measure each window and sort by the first-band pin level it actually saw
    measured = {}
    for start in (args.first, args.second):
        amplitudes, first_pin = window(table.path, time, signals, start, args.length,
                                       tones=TONES, pin="v(band_first)")
        check_tones(table.path, start, amplitudes, tones=TONES)
        band_pin = pin_mean(table.path, time, signals["v(band)"], start, args.length)
        if band_pin > threshold:
            raise MeasureError(
                f"{table.path}: the band pin must stay low, but its mean is {band_pin:.3g} V "
                f"in the window at {start:g} s (threshold {threshold:.3g} V)")
        level = "high" if first_pin > threshold else "low"
        if level in measured:
            raise MeasureError(
                f"{table.path}: band_first must be low in one window and high in the other "
                f"(both windows see it {level})")

        # Check that vfirst has reached the level that the decode drives it to
        target = vdd if level == "high" else 0.0
        error = node_error(table.path, time, signals["v(vfirst)"], start, target, vdd)
        if error > 100 * SETTLE_FRACTION:
            raise MeasureError(
                f"{table.path}: the window at {start:g} s starts before vfirst has settled "
                f"({error:.3g}% of the supply from {target:g} V, allowed "
                f"{100 * SETTLE_FRACTION:g}%)")
        measured[level] = (amplitudes, error)

    # Judge both tones with the first band moved and the second tone in both windows
    figures = {}
    margins = []
    for level, tones in (("high", ("first", "second")), ("low", ("second",))):
        for tone in tones:
            gain, s11 = response(measured[level][0], tone)
            figures[f"gain_{tone}_{level}_db"] = gain
            figures[f"s11_{tone}_{level}_db"] = s11
            margins += [gain - GAIN_LIMIT_DB[tone], S11_LIMIT_DB - s11]

    # Judge that band_first moves the first match onto 0.8 GHz
    gain, s11 = response(measured["low"][0], "first")
    figures["gain_first_low_db"] = gain
    figures["s11_first_low_db"] = s11
    figures["first_contrast_db"] = s11 - figures["s11_first_high_db"]
    margins.append(figures["first_contrast_db"] - PIN_CONTRAST_DB)
    figures["tone_margin_db"] = min(margins)
    figures["vfirst_window_error_pct"] = max(error for _, error in measured.values())
    report(figures)


if __name__ == "__main__":
    run(measure)
