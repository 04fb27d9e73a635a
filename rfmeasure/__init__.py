# RF measurement scripts

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

FIXED_HZ = 0.9e9
FIRST_HZ = {0: 0.9e9, 1: 0.8e9}
SECOND_HZ = {0: 1.575e9, 1: 1.88e9}
GRID_TOLERANCE_HZ = 1e3


class MeasureError(Exception):
    pass


def parser(description):
    options = argparse.ArgumentParser(description=description)
    options.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                         help="run folder (default: $SIGNOFF_DIR)")
    return options


def run_folder(value):
    if not value:
        raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
    folder = Path(value)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def band_setting(value):
    return pin_setting(value, "SIGNOFF_BAND", "--band", "band setting")


def pin_setting(value, variable, option, what):
    if value is None:
        value = os.environ.get(variable)
    if value is None or value == "":
        raise MeasureError(f"no {what}: give {option} or set {variable}")

    # signoff sim --at passes a swept value as a float ("1.0")
    try:
        number = float(value)
    except ValueError:
        number = None
    if number not in (0.0, 1.0):
        raise MeasureError(f"{what} must be 0 or 1, not {value!r}")
    return int(number)


def number_setting(value, variable, option):
    if value is None:
        value = os.environ.get(variable)
    if value is None or value == "":
        raise MeasureError(f"no value for {option}: give it or set {variable}")
    try:
        number = float(value)
    except ValueError:
        raise MeasureError(f"{option} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{option} must be finite, not {value!r}")
    return number


def band_run(description, resistance_help):
    options = parser(description)
    options.add_argument("--band", help="second band setting, 0 or 1 (default: $SIGNOFF_BAND)")
    options.add_argument("--rs", type=float, default=50.0, help=resistance_help)
    args = options.parse_args()
    return args, run_folder(args.dir), band_setting(args.band)


def read_sweeps(folder, first_name, second_name):
    # Import the reader here, because it imports this package
    from rfmeasure import wrdata

    first = wrdata.read(folder / first_name)
    second = wrdata.read(folder / second_name)
    frequency = first.real("frequency")
    same_grid(frequency, second.real("frequency"), first.path, second.path)
    return first, second, frequency


def grid_index(frequency, target, source):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > GRID_TOLERANCE_HZ:
        raise MeasureError(
            f"{source}: {target / 1e9:g} GHz is not on the frequency grid "
            f"(nearest point {frequency[index] / 1e9:.6f} GHz)")
    return index


def same_grid(first, second, first_source, second_source):
    if len(first) != len(second) or np.any(np.abs(first - second) > GRID_TOLERANCE_HZ):
        raise MeasureError(
            f"{first_source} and {second_source} are not on the same frequency grid")


def decibels(magnitude):
    # Floor the magnitude at 1e-15 so that an exact match prints -300 dB, not -inf.
    return 20.0 * math.log10(max(float(magnitude), 1e-15))


def report(figures):
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError("figure is not a finite number: " + ", ".join(
            f"{name} = {figures[name]}" for name in bad))
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")


def run(measure):
    program = Path(sys.argv[0]).stem
    try:
        measure()
    except MeasureError as error:
        print(f"rfmeasure.{program}: error: {error}", file=sys.stderr)
        sys.exit(1)
