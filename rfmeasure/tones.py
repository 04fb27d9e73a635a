# Three-tone gain and match across a band switch

import math

import numpy as np

from rfmeasure import MeasureError, decibels, number_setting, parser, report, run, run_folder
from rfmeasure import wrdata

TONES = (("fixed", 0.9e9), ("second_low", 1.575e9), ("second_high", 1.88e9))
GAIN_LIMIT_DB = {"fixed": 10.0, "second": 7.0}
S11_LIMIT_DB = -6.0

# A working pin must improve each second-band tone's return loss by at least half the
# specified 6 dB when it selects that tone's band. A dead pin improves it by 0 dB, and the
# mismatch spread of S11 at a band centre is about 0.2 dB, so 3 dB cannot pass by chance.
PIN_CONTRAST_DB = 3.0
MISSING_FRACTION = 0.01
RESAMPLE_STEP = 1e-12
SIGNALS = ("v(source)", "v(rf_in)", "v(rf_out)", "v(band)")


def uniform_grid(path, time, start, length):
    stop = start + length
    if start < time[0] or stop > time[-1] + 1e-15:
        raise MeasureError(
            f"{path}: window {start:g} s to {stop:g} s lies outside the data "
            f"({time[0]:g} s to {time[-1]:g} s)")

    # Hold the window exactly, so that every tone falls on a bin
    count = math.ceil(length / RESAMPLE_STEP)
    return start + np.arange(count) * (length / count)


def window(path, time, signals, start, length, tones=TONES, pin="v(band)"):
    uniform = uniform_grid(path, time, start, length)
    samples = {name: np.interp(uniform, time, values) for name, values in signals.items()}

    # Take one DFT bin at each tone
    amplitudes = {}
    for tone, hertz in tones:
        phasor = np.exp(-2j * np.pi * hertz * uniform) * (2 / len(uniform))
        amplitudes[tone] = {name: complex(np.dot(samples[name], phasor))
                            for name in SIGNALS[:3]}
    return amplitudes, float(np.mean(samples[pin]))


def spectrum(path, time, values, start, length):
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time decreases")

    # Keep the last of any repeated time points, because interpolation needs rising times
    rising = np.append(np.diff(time) > 0, True)
    time, values = time[rising], values[rising]

    # Take the peak amplitude in every bin of the window
    uniform = uniform_grid(path, time, start, length)
    amplitude = np.abs(np.fft.rfft(np.interp(uniform, time, values))) * (2 / len(uniform))
    amplitude[0] /= 2
    if len(uniform) % 2 == 0:
        amplitude[-1] /= 2
    return np.fft.rfftfreq(len(uniform), length / len(uniform)), amplitude


def check_tones(path, start, amplitudes, tones=TONES):
    source = {tone: abs(amplitudes[tone]["v(source)"]) for tone, _ in tones}
    largest = max(source.values())
    for tone, hertz in tones:
        if largest == 0 or source[tone] < MISSING_FRACTION * largest:
            raise MeasureError(
                f"{path}: the {hertz / 1e9:g} GHz tone is missing from v(source) in the "
                f"window at {start:g} s (amplitude {source[tone]:.3g} V, "
                f"largest tone {largest:.3g} V)")


def response(amplitudes, tone):
    source = amplitudes[tone]["v(source)"]
    gain = decibels(abs(2 * amplitudes[tone]["v(rf_out)"] / source))
    s11 = decibels(abs(2 * amplitudes[tone]["v(rf_in)"] / source - 1))
    return gain, s11


def measure():
    options = parser("Gain and input match of three tones in two windows from tones.txt")
    options.add_argument("--first", type=float, required=True, help="first window start, s")
    options.add_argument("--second", type=float, required=True, help="second window start, s")
    options.add_argument("--length", type=float, default=200e-9, help="window length, s")
    options.add_argument("--vdd", help="supply voltage, V (default: $SIGNOFF_VDD)")
    args = options.parse_args()
    folder = run_folder(args.dir)
    threshold = number_setting(args.vdd, "SIGNOFF_VDD", "--vdd") / 2
    if args.length <= 0:
        raise MeasureError(f"--length must be positive, not {args.length:g}")

    table = wrdata.read(folder / "tones.txt")
    time = table.real("time")
    gate = table.real("v(gate)")
    signals = {name: table.real(name) for name in SIGNALS}
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{table.path}: time decreases")

    # Keep the last of any repeated time points, because interpolation needs rising times
    rising = np.append(np.diff(time) > 0, True)
    time, gate = time[rising], gate[rising]
    signals = {name: values[rising] for name, values in signals.items()}

    # Measure each window and sort by the pin level it actually saw
    measured = []
    for start in (args.first, args.second):
        amplitudes, pin = window(table.path, time, signals, start, args.length)
        check_tones(table.path, start, amplitudes)
        measured.append((start, pin, amplitudes))
    levels = {"high" if pin > threshold else "low": amplitudes
              for _, pin, amplitudes in measured}
    if len(levels) != 2:
        pins = ", ".join(f"{start:g} s: {pin:.3g} V" for start, pin, _ in measured)
        raise MeasureError(
            f"{table.path}: the band pin must be low in one window and high in the other "
            f"(mean pin level {pins}, threshold {threshold:.3g} V)")

    # Judge the fixed tone in both windows and the selected second-band tone in each
    figures = {}
    margins = []
    for band in ("fixed", "second"):
        for level in ("low", "high"):
            tone = "fixed" if band == "fixed" else f"second_{level}"
            gain, s11 = response(levels[level], tone)
            figures[f"gain_{band}_{level}_db"] = gain
            figures[f"s11_{band}_{level}_db"] = s11
            margins += [gain - GAIN_LIMIT_DB[band], S11_LIMIT_DB - s11]

    # Judge that the pin moves the second match onto each tone's own band
    for level, other in (("low", "high"), ("high", "low")):
        own = figures[f"s11_second_{level}_db"]
        _, away = response(levels[other], f"second_{level}")
        figures[f"s11_second_{level}_away_db"] = away
        figures[f"pin_contrast_{level}_db"] = away - own
        margins.append(away - own - PIN_CONTRAST_DB)
    figures["tone_margin_db"] = min(margins)

    # Compare the gate bias in the first window with its final value
    # g1 carries the tones as well as its bias, so take the mean over a window's length, which
    # holds whole cycles of every tone, in the first window and at the end of the run.
    start = float(np.mean(np.interp(uniform_grid(table.path, time, args.first, args.length),
                                    time, gate)))
    ending = uniform_grid(table.path, time, time[-1] - args.length, args.length)
    final = float(np.mean(np.interp(ending, time, gate)))
    figures["gate_bias_start_v"] = start
    figures["gate_bias_final_v"] = final
    figures["gate_bias_error_pct"] = (100 * abs(start - final) / abs(final) if final != 0
                                      else math.nan)
    report(figures)


if __name__ == "__main__":
    run(measure)
