# Band match shift with rf_in on the DC return's tail

import re

import numpy as np

from rfmeasure import MeasureError, grid_index, parser, report, run, run_folder, same_grid
from rfmeasure import wrdata
from rfmeasure.sparams import MATCH_SEARCH_HZ

FIRST_SEARCH_HZ = (0.6e9, 1.2e9)
STATES = ("00", "10", "01")
NAME = re.compile(r"sp_tail_(\d\d)_(.+)\.txt")


def match_minimum(path, frequency, s11, search):
    window = slice(grid_index(frequency, search[0], path),
                   grid_index(frequency, search[1], path) + 1)
    magnitude = np.abs(s11[window])
    band = frequency[window]
    index = int(np.argmin(magnitude))
    if index in (0, len(magnitude) - 1):
        raise MeasureError(
            f"{path}: S11 is least at the edge of its search ({band[index] / 1e9:.3f} GHz), "
            f"so the band has no minimum between {search[0] / 1e9:g} and {search[1] / 1e9:g} GHz")

    # Refine the grid minimum by a parabola through it and its neighbours
    left, middle, right = magnitude[index - 1:index + 2]
    bend = left - 2 * middle + right
    shift = 0.5 * (left - right) / bend if bend > 0 else 0.0
    return float(band[index] + shift * (band[index + 1] - band[index]))


def read_sweeps(folder):
    sweeps = {}
    for path in sorted(folder.glob("sp_tail_*.txt")):
        found = NAME.fullmatch(path.name)
        if not found or found.group(1) not in STATES:
            raise MeasureError(f"{path}: not a sweep of a decoded state and rf_in level")
        try:
            level = float(found.group(2))
        except ValueError:
            raise MeasureError(f"{path}: the rf_in level {found.group(2)!r} is not a number") \
                from None
        sweeps[(found.group(1), level)] = wrdata.read(path)

    # Check that every state has its settled sweep and one or two on the tail, one a sign
    for state in STATES:
        levels = sorted(level for key, level in sweeps if key == state)
        signs = [np.sign(level) for level in levels]
        if 0.0 not in levels or len(levels) < 2 or len(set(signs)) != len(signs):
            raise MeasureError(
                f"{folder}: state {state} needs a sweep at rf_in 0 V and one on the tail of "
                f"either sign or both (found levels: "
                f"{', '.join(f'{level:g}' for level in levels) or 'none'})")
    return sweeps


def measure():
    options = parser("Shift of both bands' S11 minima with rf_in held on the DC return's tail "
                     "from sp_tail_*.txt")
    args = options.parse_args()
    folder = run_folder(args.dir)
    sweeps = read_sweeps(folder)

    # Find both minima in every sweep, with a 1 V source EMF
    minima = {}
    reference = None
    for (state, level), table in sweeps.items():
        frequency = table.real("frequency")
        if reference is None:
            reference = (frequency, table.path)
        same_grid(reference[0], frequency, reference[1], table.path)
        s11 = 2 * table.complex("v(rf_in)") - 1
        minima[(state, level)] = {
            "first": match_minimum(table.path, frequency, s11, FIRST_SEARCH_HZ),
            "second": match_minimum(table.path, frequency, s11, MATCH_SEARCH_HZ),
        }

    # Compare each tail sweep with its state's settled sweep
    figures = {}
    for band in ("first", "second"):
        shifts = []
        for state in STATES:
            settled = minima[(state, 0.0)][band]
            figures[f"s11_{band}_min_{state}_ghz"] = settled / 1e9
            for level in sorted(level for key, level in minima if key == state and level):
                shift = 100 * (minima[(state, level)][band] - settled) / settled
                sign = "minus" if level < 0 else "plus"
                figures[f"s11_{band}_shift_{state}_{sign}_pct"] = shift
                shifts.append(shift)
        figures[f"s11_{band}_shift_pct"] = max(shifts, key=abs)
    report(figures)


if __name__ == "__main__":
    run(measure)
