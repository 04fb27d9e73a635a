# Supply power over a settled window

import numpy as np

from rfmeasure import MeasureError, parser, report, run, run_folder
from rfmeasure import wrdata

AGREEMENT = 0.01


def average(time, values, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    area = np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2)
    return float(area / (stop - start))


def measure():
    options = parser("Supply power and current from power_op.txt and power_tran.txt")
    options.add_argument("--start", type=float, required=True, help="window start, s")
    options.add_argument("--stop", type=float, required=True, help="window stop, s")
    args = options.parse_args()
    folder = run_folder(args.dir)

    operating = wrdata.read(folder / "power_op.txt")
    transient = wrdata.read(folder / "power_tran.txt")
    idd_op = -float(operating.real("i(vdd)")[0])

    # Require the supply voltage column too, so that a truncated file is caught
    operating.real("v(vdd)")

    time = transient.real("time")
    supply = transient.real("v(vdd)")
    current = -transient.real("i(vdd)")

    # Check the window against the data
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{transient.path}: time decreases")
    if not args.start < args.stop:
        raise MeasureError(f"window start {args.start:g} s is not before stop {args.stop:g} s")
    if args.start < time[0] or args.stop > time[-1] + 1e-15:
        raise MeasureError(
            f"{transient.path}: window {args.start:g} s to {args.stop:g} s lies outside the "
            f"data ({time[0]:g} s to {time[-1]:g} s)")

    # Average power and current over the window
    power = average(time, supply * current, args.start, args.stop)
    idd_avg = average(time, current, args.start, args.stop)

    # Fail when the window current has not settled to the operating point
    if idd_op == 0:
        raise MeasureError(f"{operating.path}: supply current at the operating point is zero")
    deviation = abs(idd_avg - idd_op) / abs(idd_op)
    if deviation > AGREEMENT:
        raise MeasureError(
            f"average supply current {idd_avg * 1e3:.6g} mA in the window differs from "
            f"{idd_op * 1e3:.6g} mA at the operating point by {deviation * 100:.3g} % "
            f"(limit {AGREEMENT * 100:g} %), so a bias node is still settling and the "
            "power would read wrong")

    report({"power_mw": power * 1e3, "idd_avg_ma": idd_avg * 1e3, "idd_op_ma": idd_op * 1e3})


if __name__ == "__main__":
    run(measure)
