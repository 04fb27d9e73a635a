# Coil fit for the movable first band, a scratch analysis

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from rfmeasure import SECOND_HZ, MeasureError, report, run_folder, wrdata
from feasibility.first_band_common import FIRST_HZ, least_point

PORTS = ("vp1", "vp2", "vp3", "vp4", "vp5")
P1, P2, SEC, GATE, OUT = range(5)
RESISTANCE = 50.0
FIRST_SEARCH_HZ = (0.6e9, 1.2e9)
SECOND_SEARCH_HZ = (1.2e9, 2.4e9)
TOLERANCE_PCT = {"tt": 2.0}
CORNER_TOLERANCE_PCT = 5.0

# Constants of circuit/coils.spice
W_FIXED = 2 * math.pi * 0.9e9
W_SECOND = 2 * math.pi * 1.88e9
COIL_Q = 10.0
COUPLED = 0.80664309
LEAKAGE = 0.2
SHUNT_PER_HENRY = 6.10164656e9
SERIES_PER_HENRY = 0.36281765e9


def read_ports(folder):
    # Build the core's admittance matrix from one drive per port
    columns = []
    frequency = None
    for port in PORTS:
        table = wrdata.read(folder / f"ports_{port}.txt")
        hertz = table.real("frequency")
        if frequency is None:
            frequency = hertz
        elif len(hertz) != len(frequency) or np.any(np.abs(hertz - frequency) > 1e3):
            raise MeasureError(f"{table.path}: frequency grid differs from ports_vp1.txt")
        # i(v) flows into the source's plus node, so the core draws its negative
        columns.append(np.stack([-table.complex(f"i({name})") for name in PORTS], axis=1))
    admittance = np.stack(columns, axis=2)
    if not np.all(np.isfinite(admittance)):
        raise MeasureError(f"{folder}: the admittance holds non-finite values")
    return frequency, admittance


def coil_admittance(omega, inductance):
    series = inductance * W_FIXED * W_SECOND / (COIL_Q * (W_FIXED + W_SECOND))
    shunt = inductance * (W_FIXED + W_SECOND) * COIL_Q
    return 1 / (1j * omega * inductance + series) + 1 / shunt


def winding(omega, inductance):
    leak = 1j * omega * LEAKAGE * inductance
    shunt = SHUNT_PER_HENRY * inductance
    return 1j * omega * COUPLED * inductance + leak * shunt / (leak + shunt) + SERIES_PER_HENRY * inductance


def s_parameters(frequency, core, coils):
    l1, l2, k, lg = coils
    omega = 2 * math.pi * frequency
    total = core.copy()

    # Transformer: primary from p1 to p2, secondary from sec to ground
    mutual = 1j * omega * k * math.sqrt(l1 * l2)
    z11, z22 = winding(omega, l1), winding(omega, l2)
    determinant = z11 * z22 - mutual ** 2
    y11, y22, y12 = z22 / determinant, z11 / determinant, -mutual / determinant
    for row, row_sign in ((P1, 1), (P2, -1)):
        for column, column_sign in ((P1, 1), (P2, -1)):
            total[:, row, column] += row_sign * column_sign * y11
        total[:, row, SEC] += row_sign * y12
        total[:, SEC, row] += row_sign * y12
    total[:, SEC, SEC] += y22

    # Gate coil from p2 to gate, and the two 50 ohm ports
    gate = coil_admittance(omega, lg)
    total[:, P2, P2] += gate
    total[:, GATE, GATE] += gate
    total[:, P2, GATE] -= gate
    total[:, GATE, P2] -= gate
    total[:, P1, P1] += 1 / RESISTANCE
    total[:, OUT, OUT] += 1 / RESISTANCE

    drive = np.zeros((len(frequency), 5, 1), dtype=complex)
    drive[:, P1, 0] = 1 / RESISTANCE
    voltage = np.linalg.solve(total, drive)[:, :, 0]
    return 2 * voltage[:, P1] - 1, 2 * voltage[:, OUT]


def run_settings(folder):
    # Read the corner and the deck parameters from the run's own deck
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck}: the run's deck is missing")
    text = deck.read_text()
    # The folder is named CORNER_band_..., as signoff sim names it
    corner = folder.name.split("_band_", 1)[0]
    if corner == folder.name:
        raise MeasureError(f"{folder}: folder name does not start with CORNER_band_")
    values = dict(re.findall(r"^\.param (\w+)=(\S+)$", text, flags=re.M))
    for name in ("band", "band_first"):
        if name not in values:
            raise MeasureError(f"{deck}: no .param {name}")
    return corner, int(float(values["band"])), int(float(values["band_first"])), values


def minima(frequency, s11, band, first):
    magnitude = np.abs(s11)
    result = {}
    for name, window, centre in (("first", FIRST_SEARCH_HZ, FIRST_HZ[first]),
                                 ("second", SECOND_SEARCH_HZ, SECOND_HZ[band])):
        part = (frequency >= window[0] - 1) & (frequency <= window[1] + 1)
        try:
            depth, hertz = least_point(magnitude[part], frequency[part], f"{name}-band S11")
        except MeasureError:
            depth, hertz = math.nan, math.nan
        index = int(np.argmin(np.abs(frequency - centre)))
        result[name] = (100 * (hertz - centre) / centre, 20 * math.log10(max(depth, 1e-15))
                        if math.isfinite(depth) else math.nan,
                        20 * math.log10(max(abs(s11[index]), 1e-15)))
    return result


def load_runs(folder):
    runs = []
    for path in sorted(folder.glob("*/ports_vp5.txt")):
        corner, band, first, values = run_settings(path.parent)
        frequency, core = read_ports(path.parent)
        runs.append({"corner": corner, "band": band, "first": first, "values": values,
                     "frequency": frequency, "core": core, "folder": path.parent})
    if not runs:
        raise MeasureError(f"{folder}: no run folders with ports_vp5.txt")
    return runs


def predict(runs, coils):
    rows = []
    for entry in runs:
        s11, s21 = s_parameters(entry["frequency"], entry["core"], coils)
        rows.append((entry, minima(entry["frequency"], s11, entry["band"], entry["first"]), s21))
    return rows


def level_of(entry):
    name = f"tap_b{entry['band']}f{entry['first']}"
    if name not in entry["values"]:
        raise MeasureError(f"{entry['folder']}: no .param {name}")
    return float(entry["values"][name])


def predict_taps(runs, coils):
    # The band pin reaches C2 only through its tap here, so each run serves both bands.
    # Each band and band_first setting takes the C2 level that suits its corners best.
    scored = {}
    for entry in runs:
        s11, s21 = s_parameters(entry["frequency"], entry["core"], coils)
        level = level_of(entry)
        for band in (0, 1):
            setting = dict(entry, band=band, level=level)
            found = minima(entry["frequency"], s11, band, entry["first"])
            scored.setdefault((entry["first"], band), {}).setdefault(level, []).append((setting, found, s21))
    rows, chosen = [], {}
    for key, levels in scored.items():
        level = min(levels, key=lambda value: cost(levels[value]))
        chosen[key] = level
        rows.extend(levels[level])
    return rows, chosen


DEPTH_WEIGHT = [0.02]


def cost(rows):
    total = 0.0
    for entry, found, _ in rows:
        tolerance = TOLERANCE_PCT.get(entry["corner"], CORNER_TOLERANCE_PCT)
        for name in ("first", "second"):
            offset, _, at_centre = found[name]
            if not math.isfinite(offset):
                total += 1e6
                continue
            total += (offset / tolerance) ** 8 + 0.05 * (offset / tolerance) ** 2
            total += DEPTH_WEIGHT[0] * max(0.0, at_centre + 12.0) ** 2
    return total


def fit(runs, start, free, taps=False):
    from scipy.optimize import minimize

    scale = np.array([1e-9, 1e-9, 1.0, 1e-9])
    names = ("l1", "l2", "k", "lg")
    chosen = [names.index(name) for name in free]

    def objective(vector):
        coils = np.array(start, dtype=float)
        coils[chosen] = vector * scale[chosen]
        if np.any(coils <= 0) or coils[2] >= 0.95:
            return 1e12
        return cost(predict_taps(runs, coils)[0] if taps else predict(runs, coils))

    best = None
    for attempt in range(3):
        origin = np.array(start if best is None else best.x_full, dtype=float)[chosen] / scale[chosen]
        result = minimize(objective, origin, method="Nelder-Mead",
                          options={"xatol": 1e-3, "fatol": 1e-4, "maxiter": 600, "maxfev": 900})
        full = np.array(start, dtype=float)
        full[chosen] = result.x * scale[chosen]
        result.x_full = full
        print(f"first_band_fit: pass {attempt + 1}, cost {result.fun:.4g}, "
              f"l1 {full[0] * 1e9:.3f} nH, l2 {full[1] * 1e9:.3f} nH, k {full[2]:.4f}, lg {full[3] * 1e9:.3f} nH")
        if best is not None and best.fun - result.fun < 1e-3:
            best = result if result.fun < best.fun else best
            break
        best = result
    return best.x_full


def table(rows):
    print(f"{'corner':<12} band band_first  first %  first dB at centre  second %  second dB at centre")
    for entry, found, _ in sorted(rows, key=lambda row: (row[0]["first"], row[0]["band"], row[0]["corner"])):
        first, second = found["first"], found["second"]
        print(f"{entry['corner']:<12} {entry['band']:>4} {entry['first']:>10}  {first[0]:7.2f}  "
              f"{first[2]:18.2f}  {second[0]:8.2f}  {second[2]:19.2f}")


def check(args):
    # Post of the ports bench: read back what the deck wrote
    folder = run_folder(args.dir)
    frequency, core = read_ports(folder)
    index = int(np.argmin(np.abs(frequency - SECOND_HZ[1])))
    report({"ports_points": float(len(frequency)),
            "p1_conductance_1p88_ms": 1e3 * float(core[index, P1, P1].real)})


def coil_list(text):
    try:
        values = [float(part) for part in text.split(",")]
    except ValueError:
        raise MeasureError(f"--coils must be four numbers, not {text!r}") from None
    if len(values) != 4 or any(value <= 0 for value in values):
        raise MeasureError(f"--coils must be four positive numbers l1,l2,k,lg, not {text!r}")
    return values


def main():
    options = argparse.ArgumentParser(description="Fit L1, L2, k and Lg on the core's admittance")
    options.add_argument("action", choices=["check", "predict", "fit"])
    options.add_argument("--dir", help="run folder of one ports run (check)")
    options.add_argument("--runs", help="folders of the ports runs (spec/ports of signoff sim out folders), with commas")
    options.add_argument("--coils", default="6e-9,11.1e-9,0.57,10e-9", help="l1,l2,k,lg in H")
    options.add_argument("--free", default="l1,l2,k,lg", help="coils that the fit may move")
    options.add_argument("--four-taps", action="store_true",
                         help="runs sweep C2's level with band low; choose a level for each setting")
    options.add_argument("--depth-weight", type=float, default=DEPTH_WEIGHT[0],
                         help="weight of S11 above -12 dB at a centre against the offsets")
    args = options.parse_args()
    DEPTH_WEIGHT[0] = args.depth_weight
    if args.action == "check":
        if args.dir is None:
            import os
            args.dir = os.environ.get("SIGNOFF_DIR")
        check(args)
        return
    if not args.runs:
        raise MeasureError("give --runs")
    runs = [entry for folder in args.runs.split(",") for entry in load_runs(Path(folder))]
    coils = coil_list(args.coils)
    print(f"first_band_fit: {len(runs)} runs from {args.runs}")
    if args.action == "fit":
        free = [name.strip() for name in args.free.split(",") if name.strip()]
        if not free or any(name not in ("l1", "l2", "k", "lg") for name in free):
            raise MeasureError(f"--free must name some of l1,l2,k,lg, not {args.free!r}")
        coils = fit(runs, coils, free, args.four_taps)
    print(f"first_band_fit: coils l1={coils[0]:.4g} l2={coils[1]:.4g} k={coils[2]:.4g} lg={coils[3]:.4g}")
    if args.four_taps:
        rows, chosen = predict_taps(runs, coils)
        for (first, band), level in sorted(chosen.items()):
            print(f"first_band_fit: tap_b{band}f{first} = {level:g}")
    else:
        rows = predict(runs, coils)
    table(rows)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"first_band_fit: error: {error}", file=sys.stderr)
        sys.exit(1)
