#!/usr/bin/env python3
# Loop gain plot of the M3 replica loop

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

VIEWS = {
    "schematic": ("schematic", "signoff sim signoff/homing_band.toml loop --schematic"),
    "capacitance": ("capacitance view", "signoff sim signoff/homing_band.toml loop"),
    "rc": ("rc view", "signoff sim signoff/lna_core.toml loop"),
}
PLOT_HZ = (1e5, 1e10)
SIZE = (6, 4.6)
DPI = 80


class PlotError(Exception):
    pass


def read_run(folder, corner, view):
    # Refuse a schematic run given as a view, or the reverse
    values = folder / "spec" / "values.csv"
    if not values.is_file():
        raise PlotError(f"{folder} holds no spec/values.csv, so it is not a signoff sim run")
    with open(values, newline="") as handle:
        netlists = {row["netlist"] for row in csv.DictReader(handle)
                    if row["row"] == "bias_loop_stability" or row["row"].startswith("ir_drop")}
    if (view == "schematic") != (netlists == {"schematic"}):
        raise PlotError(f"{folder} ran on {', '.join(sorted(netlists)) or 'nothing'}, "
                        f"not on the {VIEWS[view][0]}")

    table = folder / "spec" / "loop" / corner / "loop_gain.csv"
    if not table.is_file():
        raise PlotError(f"{table} is missing; run the loop bench at {corner} into {folder}")
    data = np.genfromtxt(table, delimiter=",", names=True)
    return data["frequency_hz"], data["gain_db"], data["phase_deg"]


def margin(frequency, gain, phase):
    below = np.nonzero(gain <= 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise PlotError("the loop gain does not cross 0 dB inside the sweep")
    index = below[0]
    share = gain[index - 1] / (gain[index - 1] - gain[index])
    logs = np.log10(frequency[index - 1:index + 1])
    unity = 10 ** (logs[0] + share * (logs[1] - logs[0]))
    return unity, 180 + phase[index - 1] + share * (phase[index] - phase[index - 1])


def plot(runs, corner, out):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    commands = []
    for view, folder in runs:
        label, command = VIEWS[view]
        frequency, gain, phase = read_run(folder, corner, view)
        unity, degrees = margin(frequency, gain, phase)
        shown = f"{label}, {degrees:.1f} deg at {unity / 1e6:.1f} MHz"
        upper.semilogx(frequency, gain, linewidth=1, label=shown)
        lower.semilogx(frequency, phase, linewidth=1)
        commands.append(f"{command} --corner {corner} --out {folder}")
        print(f"{label}: phase margin {degrees:.2f} deg at {unity / 1e6:.2f} MHz")

    # Mark unity gain and the phase of the 70 degree margin
    upper.axhline(0, color="grey", linewidth=0.5)
    lower.axhline(-110, color="red", linewidth=0.8, linestyle="--", label="70 deg margin")
    upper.set_ylabel("Loop gain (dB)")
    lower.set_ylabel("Phase (deg)")
    lower.set_xlabel("Frequency (Hz)")
    lower.set_xlim(*PLOT_HZ)
    upper.set_ylim(-60, 60)
    lower.set_ylim(-200, 0)
    for axis in (upper, lower):
        axis.grid(True, which="both", linewidth=0.3)
    upper.legend(fontsize=7, loc="lower left")
    lower.legend(fontsize=7, loc="lower left")

    title = f"M3 replica loop gain, double injection at XMR3's gate, {corner}"
    figure.suptitle(title, fontsize=9)
    footer = "Runs: " + "; ".join(commands) + ". Drawn by doc/plot_loop.py."
    figure.text(0.01, 0.01, footer, fontsize=5, color="dimgrey", wrap=True)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(out, dpi=DPI, metadata={"Title": title, "Software": "doc/plot_loop.py",
                                           "Description": footer})
    plt.close(figure)
    print(f"wrote {out} ({out.stat().st_size / 1024:.1f} kB)")


def main():
    options = argparse.ArgumentParser(description="Draw the replica loop's gain and phase from "
                                      "loop bench runs into a PNG file")
    for view, (label, command) in VIEWS.items():
        options.add_argument(f"--{view}", type=Path, metavar="FOLDER",
                             help=f"--out folder of '{command}'")
    options.add_argument("--corner", default="tt")
    options.add_argument("out", type=Path, help="PNG file to write")
    args = options.parse_args()
    runs = [(view, getattr(args, view)) for view in VIEWS if getattr(args, view) is not None]
    try:
        if not runs:
            raise PlotError("name at least one run folder")
        plot(runs, args.corner, args.out)
    except PlotError as error:
        sys.exit(f"plot_loop.py: error: {error}")


if __name__ == "__main__":
    main()
