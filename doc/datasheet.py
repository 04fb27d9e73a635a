#!/usr/bin/env python3
# Electrical characteristics table of the datasheet

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rfmeasure.sparams import edwards_mu  # noqa: E402

BEGIN = "<!-- table begin: written by doc/datasheet.py, do not edit by hand -->"
END = "<!-- table end -->"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot_low")
PIN = {0: "pin low", 1: "pin high"}
SECOND_GHZ = {0: 1.575, 1: 1.88}
WHERE = re.compile(r"^(?P<corner>\w+)(?: band=(?P<band>[01]))?$")


def fail(message):
    sys.exit(f"datasheet.py: error: {message}")


def read_rows(path):
    # Key every row's value by row name, corner and pin setting
    if not path.is_file():
        fail(f"{path} does not exist; run the sign-off first")
    rows = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            match = WHERE.match(record["where"])
            if match is None:
                continue
            band = match["band"]
            key = (record["row"], match["corner"], None if band is None else int(band))
            rows[key] = float(record["value"])
    if not rows:
        fail(f"{path} holds no row values")
    return rows


def read_touchstone(folder):
    networks = {}
    for corner in CORNERS:
        for band in PIN:
            path = folder / f"{corner}_band_{band}.s2p"
            if not path.is_file():
                fail(f"{path} does not exist; run make touchstone first")
            networks[corner, band] = skrf.Network(str(path))
    return networks


def at(network, ghz, row, column):
    index = int(np.argmin(np.abs(network.f - ghz * 1e9)))
    if abs(network.f[index] - ghz * 1e9) > 1e3:
        fail(f"{network.name}: {ghz} GHz is not on the grid")
    return float(network.s_db[index, row, column])


def spread(values, source):
    missing = [key for key, value in values.items() if value is None]
    if missing:
        fail(f"{source}: no value for {', '.join(map(str, missing))}")
    return min(values.values()), values["tt"], max(values.values())


def row_values(rows, name, band):
    return spread({corner: rows.get((name, corner, band)) for corner in CORNERS},
                  f"row {name}, band {band}")


def line(parameter, conditions, low, typical, high, unit, source, digits=2):
    def cell(value):
        return "" if value is None else f"{value:.{digits}f}"
    return (f"| {parameter} | {conditions} | {cell(low)} | {cell(typical)} | {cell(high)} "
            f"| {unit} | {source} |")


def table(rows, networks, power):
    run = "signoff run"
    sheet = "make touchstone"
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Run |",
             "|---|---|---|---|---|---|---|"]

    # Gain, match and noise, extracted core at the five corners
    for parameter, row in (("S21", "s21"), ("S11", "s11"), ("NF", "nf")):
        for band_name in ("fixed", "second"):
            for band in PIN:
                ghz = 0.9 if band_name == "fixed" else SECOND_GHZ[band]
                lines.append(line(f"{parameter}, {band_name} band", f"{ghz} GHz, {PIN[band]}",
                                  *row_values(rows, f"{row}_{band_name}", band), "dB", run))
    for band in PIN:
        for name, ghz in (("fixed band", 0.9), ("second band", SECOND_GHZ[band])):
            s22 = {corner: at(networks[corner, band], ghz, 1, 1) for corner in CORNERS}
            lines.append(line(f"S22, {name}", f"{ghz} GHz, {PIN[band]}",
                              *spread(s22, "S22"), "dB", sheet))
    for band in PIN:
        s12 = {corner: at(networks[corner, band], SECOND_GHZ[band], 0, 1) for corner in CORNERS}
        lines.append(line("S12, second band", f"{SECOND_GHZ[band]} GHz, {PIN[band]}",
                          *spread(s12, "S12"), "dB", sheet))

    # Stability
    for band in PIN:
        low, typical, high = row_values(rows, "rollett_k", band)
        lines.append(line("Least Rollett K", f"0.1 to 10 GHz, {PIN[band]}", low, typical,
                          None, "", run, 1))
    for band in PIN:
        mu = {corner: float(np.min(edwards_mu(networks[corner, band]))) for corner in CORNERS}
        low, typical, _ = spread(mu, "mu")
        lines.append(line("Least mu", f"0.1 to 10 GHz, {PIN[band]}", low, typical, None, "",
                          sheet, 3))

    # Function, power, drawn core and the model, each at the corners that its row names
    lines.append(line("Least margin of three concurrent tones", "tt", None,
                      rows.get(("function_typical", "tt", None)), None, "dB", run))
    low, typical, high = row_values(rows, "function_corners", None)
    lines.append(line("Least margin of three concurrent tones", "five corners", low, typical,
                      high, "dB", run))
    for band in PIN:
        value = power.get(("power", "tt", band))
        if value is None:
            fail(f"no schematic power value at tt, band {band}")
        lines.append(line("Supply power, reference included", f"tt, {PIN[band]}, schematic",
                          None, value, None, "mW", "signoff sim power --schematic"))
    lines.append(line("Model S21 against the transistors", "second band, both pin settings, tt",
                      None, rows.get(("model_agreement", "tt", None)), None, "dB", f"{run}, model"))
    lines.append(line("IIP3 at 0.9 GHz", "tones 10 MHz apart, pin low, tt", None,
                      rows.get(("iip3_fixed", "tt", None)), None, "dBm", f"{run}, model"))
    return "\n".join(lines)


def main():
    options = argparse.ArgumentParser(description="Write the datasheet's table of figures")
    options.add_argument("--rows", required=True, type=Path,
                         help="values.csv of signoff run on homing_band.toml")
    options.add_argument("--touchstone", required=True, type=Path,
                         help="folder of make touchstone")
    options.add_argument("--power", required=True, type=Path,
                         help="values.csv of the schematic power run")
    options.add_argument("--datasheet", required=True, type=Path)
    args = options.parse_args()

    print("reading the sign-off rows, Touchstone files and schematic power")
    rows = read_rows(args.rows)
    networks = read_touchstone(args.touchstone)
    power = read_rows(args.power)
    text = table(rows, networks, power)

    # Replace the table between its markers
    document = args.datasheet.read_text()
    if document.count(BEGIN) != 1 or document.count(END) != 1:
        fail(f"{args.datasheet} must hold the table markers exactly once")
    head, rest = document.split(BEGIN)
    _, tail = rest.split(END)
    args.datasheet.write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")
    print(f"wrote the table into {args.datasheet}")


if __name__ == "__main__":
    main()
