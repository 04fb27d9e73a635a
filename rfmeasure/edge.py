# First-band edge settling and gate kick

import numpy as np

from rfmeasure import MeasureError, number_setting, parser, report, run, run_folder
from rfmeasure import wrdata

# Pin states (band, band_first) either side of every edge that moves vfirst
TRANSITIONS = {
    ((0, 0), (0, 1)): "first_rise",
    ((0, 1), (0, 0)): "first_fall",
    ((1, 1), (0, 1)): "band_fall",
    ((0, 1), (1, 1)): "band_rise",
    ((1, 0), (0, 1)): "both_into",
    ((0, 1), (1, 0)): "both_out",
}
SIGNALS = ("v(band)", "v(band_first)", "v(rf_in)", "v(g1)", "v(vfirst)", "v(vctl)")
SETTLE_FRACTION = 0.01
CHECK_AFTER = 1e-6

# Take each settled level as the mean over 100 ns ending 20 ns before an edge, so that nothing
# the edge starts is counted, and treat pin crossings within 20 ns as one edge of both pins.
SETTLED_SPAN = 100e-9
COINCIDENT = 20e-9

# A node that moves by less than a quarter of the supply has not followed its pins, and its
# settling in percent of such a step would mean nothing.
LEAST_STEP = 0.25


def rising_times(path, table):
    time = table.real("time")
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is missing or decreases")

    # Keep the last of any repeated time points, because interpolation needs rising times
    rising = np.append(np.diff(time) > 0, True)
    return time[rising], {name: table.real(name)[rising] for name in SIGNALS}


def crossings(time, values, threshold):
    high = values > threshold
    changes = np.flatnonzero(high[1:] != high[:-1])
    found = []
    for index in changes:
        fraction = (threshold - values[index]) / (values[index + 1] - values[index])
        found.append(time[index] + fraction * (time[index + 1] - time[index]))
    return found


def find_edges(path, time, signals, threshold):
    pins = (signals["v(band)"], signals["v(band_first)"])
    moments = sorted(moment for pin in pins for moment in crossings(time, pin, threshold))
    if not moments:
        raise MeasureError(f"{path}: neither pin crosses {threshold:.3g} V")

    # Join crossings of both pins into one edge
    groups = [[moments[0]]]
    for moment in moments[1:]:
        if moment - groups[-1][-1] <= COINCIDENT:
            groups[-1].append(moment)
        else:
            groups.append([moment])

    # Read the pin states either side of each edge
    edges = []
    for group in groups:
        before = max(group[0] - COINCIDENT, time[0])
        after = min(group[-1] + COINCIDENT, time[-1])
        states = tuple(tuple(int(np.interp(moment, time, pin) > threshold) for pin in pins)
                       for moment in (before, after))
        if states not in TRANSITIONS:
            raise MeasureError(
                f"{path}: the edge at {group[0]:g} s goes from (band, band_first) "
                f"{states[0]} to {states[1]}, which does not move vfirst")
        edges.append((group[0], TRANSITIONS[states]))
    return edges


def mean_between(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (stop - start))


def settling(time, values, edge, stop, final, step):
    # Find the last time the node lies outside 1% of its step
    inside = (time > edge) & (time < stop)
    points = np.concatenate(([edge], time[inside]))
    error = np.abs(np.interp(points, time, values) - final) - SETTLE_FRACTION * abs(step)
    outside = np.flatnonzero(error > 0)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(points) - 1:
        return stop - edge
    fraction = error[last] / (error[last] - error[last + 1])
    return float(points[last] + fraction * (points[last + 1] - points[last]) - edge)


def judge_edge(path, time, signals, edge, name, stop, vdd):
    figures = {}
    levels = {}
    for signal in ("v(g1)", "v(vfirst)", "v(vctl)", "v(rf_in)"):
        levels[signal] = tuple(
            mean_between(time, signals[signal], moment - COINCIDENT - SETTLED_SPAN,
                         moment - COINCIDENT) for moment in (edge, stop))

    # Check that vfirst moves the way the decode sends it
    before, after = levels["v(vfirst)"]
    step = after - before
    rises = name in ("first_rise", "band_fall", "both_into")
    if abs(step) < LEAST_STEP * vdd or (step > 0) != rises:
        raise MeasureError(
            f"{path}: vfirst moves by {step:+.3g} V on the {name} edge at {edge:g} s, where "
            f"the decode {'raises' if rises else 'lowers'} it by most of the supply")

    # Time vfirst to 1% and read its error 1 us after the edge
    vfirst = signals["v(vfirst)"]
    figures[f"vfirst_settle_{name}_ns"] = 1e9 * settling(time, vfirst, edge, stop - COINCIDENT,
                                                         after, step)
    late = float(np.interp(edge + CHECK_AFTER, time, vfirst))
    figures[f"vfirst_error_1us_{name}_pct"] = 100 * abs(late - after) / abs(step)

    # Read the array's bias, vfirst against p1, 1 us after the edge
    bias = signals["v(vfirst)"] - signals["v(rf_in)"]
    bias_before = before - levels["v(rf_in)"][0]
    bias_after = after - levels["v(rf_in)"][1]
    late_bias = float(np.interp(edge + CHECK_AFTER, time, bias))
    figures[f"array_bias_1us_{name}_v"] = late_bias
    figures[f"array_bias_error_1us_{name}_pct"] = (100 * abs(late_bias - bias_after)
                                                   / abs(bias_after - bias_before))

    # Take the largest excursions of g1 and p1 from their settled values, with their signs
    inside = (time >= edge - COINCIDENT) & (time <= stop - COINCIDENT)
    for signal, label in (("v(g1)", "g1"), ("v(rf_in)", "p1")):
        offset = signals[signal][inside] - levels[signal][1]
        figures[f"{label}_excursion_{name}_mv"] = 1e3 * float(offset[np.argmax(np.abs(offset))])

    # Time vctl to 1% where the band pin moves it
    if name.startswith(("band", "both")):
        before, after = levels["v(vctl)"]
        if abs(after - before) < LEAST_STEP * vdd or (after > before) != rises:
            raise MeasureError(
                f"{path}: vctl moves by {after - before:+.3g} V on the {name} edge at "
                f"{edge:g} s, where the band pin switches it to its "
                f"{'upper' if rises else 'lower'} tap")
        figures[f"vctl_settle_{name}_ns"] = 1e9 * settling(
            time, signals["v(vctl)"], edge, stop - COINCIDENT, after, after - before)
    return figures


def worst(figures, prefix, suffix, magnitude=False):
    values = [abs(value) if magnitude else value for name, value in figures.items()
              if name.startswith(prefix) and name.endswith(suffix)]
    return max(values)


def measure():
    options = parser("First-band edges: g1's kick and the settling of vfirst and vctl "
                     "from edge.txt")
    options.add_argument("--vdd", help="supply voltage, V (default: $SIGNOFF_VDD)")
    args = options.parse_args()
    folder = run_folder(args.dir)
    vdd = number_setting(args.vdd, "SIGNOFF_VDD", "--vdd")
    if vdd <= 0:
        raise MeasureError(f"--vdd must be positive, not {vdd:g}")

    table = wrdata.read(folder / "edge.txt")
    time, signals = rising_times(table.path, table)
    edges = find_edges(table.path, time, signals, vdd / 2)

    # Check that every transition is stepped once
    names = [name for _, name in edges]
    missing = [name for name in TRANSITIONS.values() if name not in names]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if missing or repeated:
        raise MeasureError(
            f"{table.path}: each transition must be stepped once (missing: "
            f"{', '.join(missing) or 'none'}; repeated: {', '.join(repeated) or 'none'})")

    # Judge each edge up to the next one
    figures = {}
    stops = [moment for moment, _ in edges[1:]] + [float(time[-1])]
    for (edge, name), stop in zip(edges, stops):
        margin = SETTLED_SPAN + COINCIDENT
        if edge - margin < time[0] or stop - edge < CHECK_AFTER + margin:
            raise MeasureError(
                f"{table.path}: the {name} edge at {edge:g} s needs {margin:g} s of "
                f"settled data before it and {CHECK_AFTER + margin:g} s after it")
        figures.update(judge_edge(table.path, time, signals, edge, name, stop, vdd))

    # Take the worst over the transitions
    figures["g1_excursion_mv"] = worst(figures, "g1_excursion_", "_mv", magnitude=True)
    figures["p1_excursion_mv"] = worst(figures, "p1_excursion_", "_mv", magnitude=True)
    figures["vfirst_settle_ns"] = worst(figures, "vfirst_settle_", "_ns")
    figures["vfirst_error_1us_pct"] = worst(figures, "vfirst_error_1us_", "_pct")
    figures["array_bias_error_1us_pct"] = worst(figures, "array_bias_error_1us_", "_pct")
    figures["vctl_settle_ns"] = worst(figures, "vctl_settle_", "_ns")
    report(figures)


if __name__ == "__main__":
    run(measure)
