# Varactor capacitance and loss

import math

import numpy as np

from rfmeasure import (MeasureError, grid_index, parser, read_sweeps, report, run,
                       run_folder)

POINTS_HZ = (0.8e9, 0.9e9, 1.575e9, 1.88e9)
RANGE_HZ = 0.9e9
LOSS_HZ = 1.88e9
LEVELS_PCT = (0, 10, 30, 50, 70, 90, 100)
TAPS_PCT = (10, 90)


def percent_list(text, option):
    try:
        values = [int(part) for part in text.split(",") if part.strip()]
    except ValueError:
        raise MeasureError(f"{option} must be whole percentages of vdd, not {text!r}") from None
    if not values or any(value < 0 or value > 100 for value in values):
        raise MeasureError(f"{option} must list percentages from 0 to 100, not {text!r}")
    return values


def series_element(impedance, hertz, name):
    # Read a series R-C from one complex impedance
    if not np.isfinite(impedance):
        raise MeasureError(f"{name} has no finite impedance at {hertz / 1e9:g} GHz")
    reactance = float(impedance.imag)
    resistance = float(impedance.real)
    if reactance >= 0:
        raise MeasureError(
            f"{name} is not capacitive at {hertz / 1e9:g} GHz (reactance {reactance:.4g} ohm)")
    if resistance <= 0:
        raise MeasureError(
            f"{name} has a series resistance of {resistance:.4g} ohm at {hertz / 1e9:g} GHz, "
            "so its Q is undefined")
    capacitance = -1.0 / (2 * math.pi * hertz * reactance)
    return capacitance, resistance, -reactance / resistance


def impedances(forward, reverse, resistance):
    # Solve the two-port's Y matrix from both drive directions of a 1 V source EMF
    v1f, v2f, vcf = (forward.complex(name) for name in ("v(p1)", "v(p2)", "v(ctl)"))
    sense = forward.complex("i(vsense)")
    v1r, v2r = reverse.complex("v(p1)"), reverse.complex("v(p2)")
    i1f, i2f = (1 - v1f) / resistance, -v2f / resistance
    i1r, i2r = -v1r / resistance, (1 - v2r) / resistance
    determinant = v1f * v2r - v1r * v2f
    if np.any(np.abs(determinant) == 0):
        raise MeasureError(f"{forward.path}: the port voltages give no two-port")
    y11 = (i1f * v2r - i1r * v2f) / determinant
    y22 = (i2r * v1f - i2f * v1r) / determinant

    # Take the array's own current from its sense source, and see each side with the other
    # at AC ground. The pi model's series branch is not used, because a lossy shunt on ctl
    # gives it a negative resistance.
    return {"array": (v1f - vcf) / sense, "p1": 1 / y11, "p2": 1 / y22}


def read_well(folder, level):
    from rfmeasure import wrdata

    table = wrdata.read(folder / f"varactor_well_{level}.txt")
    capacitance = table.real("well_f")
    volts = table.real("ctl_v")
    if len(capacitance) != 1:
        raise MeasureError(f"{table.path}: one operating point is expected, "
                           f"found {len(capacitance)} rows")
    if capacitance[0] < 0:
        raise MeasureError(f"{table.path}: negative well capacitance {capacitance[0]:.4g} F")
    return float(capacitance[0]), float(volts[0])


def measure():
    options = parser("Varactor capacitance, series resistance and Q from varactor_*.txt")
    options.add_argument("--levels", default=",".join(map(str, LEVELS_PCT)),
                         help="control levels that the deck stepped, in percent of vdd")
    options.add_argument("--taps", default=",".join(map(str, TAPS_PCT)),
                         help="the string's two taps, in percent of vdd")
    options.add_argument("--rs", type=float, default=50.0, help="port resistance, ohm")
    args = options.parse_args()
    folder = run_folder(args.dir)
    levels = percent_list(args.levels, "--levels")
    taps = percent_list(args.taps, "--taps")
    if len(taps) != 2 or taps[0] >= taps[1]:
        raise MeasureError(f"--taps must give a low and a high tap, not {args.taps!r}")
    missing = [tap for tap in taps if tap not in levels]
    if missing:
        raise MeasureError(f"taps {missing} are not among the levels {levels}")

    # Read each level's sweeps and well
    figures = {}
    parts = ("array", "p1", "p2")
    range_c = {part: {} for part in parts}
    loss = {part: {} for part in parts}
    quality = {part: {} for part in parts}
    for level in levels:
        forward, reverse, frequency = read_sweeps(
            folder, f"varactor_fwd_{level}.txt", f"varactor_rev_{level}.txt")
        for part, values in impedances(forward, reverse, args.rs).items():
            for hertz in POINTS_HZ:
                index = grid_index(frequency, hertz, forward.path)
                capacitance, resistance, q = series_element(
                    values[index], hertz, f"{part} at {level}% of vdd")
                mhz = round(hertz / 1e6)
                figures[f"{part}_c_pf_{level}pct_{mhz}mhz"] = capacitance * 1e12
                figures[f"{part}_esr_ohm_{level}pct_{mhz}mhz"] = resistance
                figures[f"{part}_q_{level}pct_{mhz}mhz"] = q
                if hertz == RANGE_HZ:
                    range_c[part][level] = capacitance
                    quality[part][level] = q
                if hertz == LOSS_HZ:
                    loss[part][level] = resistance
        well, volts = read_well(folder, level)
        figures[f"well_c_pf_{level}pct"] = well * 1e12
        figures[f"ctl_v_{level}pct"] = volts

    # Judge the range between the taps, worst loss and Q included
    inside = [level for level in levels if taps[0] <= level <= taps[1]]
    for part in parts:
        largest = max(inside, key=lambda level: range_c[part][level])
        smallest = min(inside, key=lambda level: range_c[part][level])
        worst_loss = max(inside, key=lambda level: loss[part][level])
        worst_q = min(inside, key=lambda level: quality[part][level])
        figures[f"{part}_c_max_pf"] = range_c[part][largest] * 1e12
        figures[f"{part}_c_max_level_pct"] = largest
        figures[f"{part}_c_min_pf"] = range_c[part][smallest] * 1e12
        figures[f"{part}_c_min_level_pct"] = smallest
        figures[f"{part}_c_ratio"] = range_c[part][largest] / range_c[part][smallest]
        figures[f"{part}_c_swing_pf"] = (range_c[part][largest] - range_c[part][smallest]) * 1e12
        figures[f"{part}_esr_max_ohm_1880mhz"] = loss[part][worst_loss]
        figures[f"{part}_esr_max_level_pct"] = worst_loss
        figures[f"{part}_q_min_900mhz"] = quality[part][worst_q]
        figures[f"{part}_q_min_level_pct"] = worst_q
    report(figures)


if __name__ == "__main__":
    run(measure)
