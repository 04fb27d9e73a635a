# Search of the movable first band's tank, a scratch analysis

import argparse
import ctypes
import json
import math
import multiprocessing
import re
import sys
from ctypes import CFUNCTYPE, POINTER, c_bool, c_char_p, c_double, c_int, c_short, c_void_p
from pathlib import Path

import numpy as np

from rfmeasure import MeasureError, decibels
from feasibility.first_band_common import least_point

SETTINGS = [(0, 0), (1, 0), (0, 1), (1, 1)]
FIRST_HZ = {0: 0.9e9, 1: 0.8e9}
SECOND_HZ = {0: 1.575e9, 1: 1.88e9}
FIRST_GRID = np.arange(0.65e9, 1.101e9, 10e6)
SECOND_GRID = np.arange(1.30e9, 2.201e9, 10e6)
BOLTZMANN = 1.380649e-23
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot_low"]
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
LIMITS = {"l1": (2, 12), "l2": (4, 25), "k": (0.45, 0.8), "lg": (4, 16), "beside": (1, 60),
          "gate_loop_pf": (0, 0.8)}
START = {"l1": 6.0, "l2": 11.1, "k": 0.57, "lg": 10.0, "beside": 24.0, "gate_loop_pf": 0.0,
         "first_low": 0.1, "first_high": 0.9}


class SearchError(Exception):
    pass


class Complex(ctypes.Structure):
    _fields_ = [("real", c_double), ("imag", c_double)]


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", c_char_p), ("type", c_int), ("flags", c_short),
                ("real", POINTER(c_double)), ("complex", POINTER(Complex)), ("length", c_int)]


class Spice:
    # One ngspice shared library a process, so that each deck is parsed once and only
    # its parameters change between runs
    def __init__(self, deck):
        self.library = ctypes.CDLL("libngspice.so")
        self.lines = []
        printer = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
        status = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
        leave = CFUNCTYPE(c_int, c_int, c_bool, c_bool, c_int, c_void_p)
        self.callbacks = (printer(self.keep), status(lambda *args: 0), leave(lambda *args: 0))
        self.library.ngSpice_Init(*self.callbacks, None, None, None, None)
        self.library.ngGet_Vec_Info.restype = POINTER(VectorInfo)
        self.library.ngSpice_CurPlot.restype = c_char_p
        self.command("set num_threads=1")
        root = Path(deck).read_text().split(".lib ", 1)[1].split("/libs.tech/", 1)[0]
        for name in OSDI:
            self.command(f"osdi {root}/libs.tech/ngspice/osdi/{name}.osdi")
        self.command(f"source {deck}")
        if any("Error" in line or "error" in line for line in self.lines):
            raise SearchError(f"{deck}: ngspice refused the deck: {self.lines[-1]}")

    def keep(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def command(self, text):
        self.lines = []
        if self.library.ngSpice_Command(text.encode()) != 0:
            raise SearchError(f"ngspice refused '{text}'")

    def vector(self, name):
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SearchError(f"ngspice has no vector {name}")
        info = pointer.contents
        if info.complex:
            return np.array([complex(info.complex[i].real, info.complex[i].imag) for i in range(info.length)])
        return np.array([info.real[i] for i in range(info.length)])

    def run(self, params):
        # Set the parameters and rebuild the circuit
        for name, value in params.items():
            self.command(f"alterparam {name}={value:.6g}")
        self.command("reset")

        # Sweep both bands, forward drive only
        sweeps = {}
        for name, grid in (("first", FIRST_GRID), ("second", SECOND_GRID)):
            self.command(f"ac lin {len(grid)} {grid[0]:.6g} {grid[-1]:.6g}")
            sweeps[name] = (2 * self.vector("v(rf_in)") - 1, 2 * self.vector("v(rf_out)"))

        # Take the input-referred noise at the four centres
        figures = {}
        for names, low, high in ((("nf_0p8", "nf_0p9"), 0.8e9, 0.9e9), (("nf_1p575", "nf_1p88"), 1.575e9, 1.88e9)):
            self.command(f"noise v(rf_out) vport1 lin 2 {low:.6g} {high:.6g}")
            integrated = self.library.ngSpice_CurPlot().decode()
            spectrum = f"noise{int(integrated[5:]) - 1}"
            density = self.vector(f"{spectrum}.inoise_spectrum")
            self.command(f"destroy {spectrum}")
            self.command(f"destroy {integrated}")
            for name, value in zip(names, density):
                figures[name] = 10 * math.log10(1 + value ** 2 / (4 * BOLTZMANN * 290.0 * 50.0))
        self.command("destroy all")
        return sweeps, figures


def is_second_finger(parts):
    return (len(parts) > 5 and parts[0].upper().startswith("X") and "sg13_lv_pmos" in parts
            and parts[2].split("__")[0] == "sec" and parts[1].split("__")[0] == "vctl")


def varactor(name, control, gate, length):
    return f"{name} {control} {gate} {control} {control} sg13_lv_pmos w=16u l={length:g}u ng=1 pre_layout=1 rfmode=1"


def write_cells(source, tank):
    # Rewrite the attempt's view with the searched tank
    lines = []
    for line in source.read_text().splitlines():
        parts = line.split()
        if line.startswith("XFIRST_VAR") or is_second_finger(parts):
            continue
        if line.startswith("XFIRST_BESIDE"):
            line = "XFIRST_BESIDE p2 p1 cap_cmim w={beside*1e-6} l={beside*1e-6}"
        if line.startswith("XFIRST_BLOCK1"):
            # Move the varactor and its block from across the primary to a shunt at p2
            gate = "p1"
            if tank["first_place"] == "shunt_p2":
                gate = "p2"
                line = line.replace(" p2 cap_cmim", " vss cap_cmim")
            lines += [varactor(f"XFIRST_VAR{index:02d}", "first_ctl", gate, tank["first_length"])
                      for index in range(1, tank["first_fingers"] + 1)]
        if line.startswith("XSECOND_BIAS"):
            lines += [varactor(f"XSECOND_VAR{index:02d}", "vctl", "sec", tank["second_length"])
                      for index in range(1, tank["second_fingers"] + 1)]

            # Second bank on sec with its own bypass and tap
            if tank["bank_fingers"]:
                lines += [varactor(f"XBANK_VAR{index:02d}", "vctl_bank", "sec", tank["bank_length"])
                          for index in range(1, tank["bank_fingers"] + 1)]
                lines += ["XBANK_BYPASS vss vctl_bank cap_cmim w=60u l=60u",
                          "XBANK_BIAS bank_tap vctl_bank vss rppd w=1u l=6.54u b=0"]

            # Lossy capacitance in the gate loop, present with band_first high, Q 30 at 0.8 GHz
            if tank["gate_loop"]:
                lines += ["RGATE_LOOP g1 gate_loop {1/(6.2832*0.8e9*max(gate_loop_f*band_first,1e-15)*30)}",
                          "CGATE_LOOP gate_loop src {max(gate_loop_f*band_first,1e-18)}"]
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_deck(run, cells_file):
    # Keep the run's corner, models and testbench, and drive the taps from parameters
    text = (run / "run.sp").read_text()
    if ".include cells.spice" not in text or ".control" not in text:
        raise SearchError(f"{run}/run.sp is not a deck of feasibility/nf_first.sp")
    head, rest = text.split(".include cells.spice", 1)
    body = rest.split(".control", 1)[0]
    vdd = re.search(r"^\.param vdd=(\S+)", text, flags=re.M)
    if vdd is None:
        raise SearchError(f"{run}/run.sp sets no vdd")
    body, first = re.subn(r"^vfirst_tap .*$", "vfirst_tap xdut.xcore.first_tap 0 {first_level*vdd}", body, flags=re.M)
    body, second = re.subn(r"^vsecond_tap .*$", "vsecond_tap xdut.xcore.second_tap 0 {second_level*vdd}\n"
                           "vbank_tap xdut.xcore.bank_tap 0 {bank_level*vdd}", body, flags=re.M)
    if first != 1 or second != 1:
        raise SearchError(f"{run}/run.sp: the tap sources were not found")
    head = re.sub(r"^\.param .*$", "", head, flags=re.M)
    params = (f".param vdd={vdd.group(1)} band=0 band_first=0 coil_l1=6n coil_l2=11.1n coil_k=0.57 coil_lg=10n "
              "first_level=0.1 second_level=0.9 bank_level=0.9 gate_loop_f=0 beside=24\n")
    return head + params + f".include {cells_file}\n" + body + ".end\n"


def base_runs(folder):
    runs = {}
    for path in Path(folder).glob("*/run.sp"):
        corner = path.parent.name.split("_band_", 1)[0]
        runs[corner] = path.parent
    missing = [corner for corner in CORNERS if corner not in runs]
    if missing:
        raise SearchError(f"{folder}: no nf run at {', '.join(missing)}")
    return runs


def serve(deck, inbox, outbox):
    try:
        spice = Spice(deck)
    except SearchError as error:
        outbox.put((None, None, str(error)))
        return
    while True:
        job = inbox.get()
        if job is None:
            return
        tag, key, params = job
        try:
            outbox.put((tag, key, spice.run(params)))
        except SearchError as error:
            outbox.put((tag, key, str(error)))


class Pool:
    # One process for each corner and setting
    def __init__(self, base, tank, out):
        self.outbox = multiprocessing.Queue()
        self.inboxes = {}
        self.tag = 0
        out.mkdir(parents=True, exist_ok=True)
        for corner, run in base_runs(base).items():
            cells_file = out / f"cells_{corner}.spice"
            cells_file.write_text(write_cells(run / "cells.spice", tank))
            deck = out / f"deck_{corner}.sp"
            deck.write_text(write_deck(run, cells_file.resolve()))
            for setting in SETTINGS:
                inbox = multiprocessing.Queue()
                multiprocessing.Process(target=serve, args=(str(deck), inbox, self.outbox), daemon=True).start()
                self.inboxes[(corner, setting)] = inbox

    def run(self, params, corners):
        self.tag += 1
        for corner in corners:
            for setting in SETTINGS:
                self.inboxes[(corner, setting)].put((self.tag, (corner,) + setting, params[setting]))
        results = {}
        while len(results) < len(corners) * len(SETTINGS):
            tag, key, result = self.outbox.get()
            if tag is None:
                raise SearchError(result)
            if isinstance(result, str):
                raise SearchError(f"{key}: {result}")
            if tag == self.tag:
                results[key] = result
        return results

    def close(self):
        for inbox in self.inboxes.values():
            inbox.put(None)


def least(values, grid):
    # Take the refined grid minimum, or no frequency where it sits at the window's edge
    try:
        depth, hertz = least_point(values, grid, "S11")
    except MeasureError:
        return math.nan, float(values[int(np.argmin(values))])
    return hertz, depth


def figures_of(result, band, first):
    sweeps, noise = result
    figures = {}
    for name, grid, centre in (("first", FIRST_GRID, FIRST_HZ[first]), ("second", SECOND_GRID, SECOND_HZ[band])):
        s11, s21 = sweeps[name]
        hertz, _ = least(np.abs(s11), grid)
        index = int(np.argmin(np.abs(grid - centre)))
        figures[f"{name}_offset_pct"] = 100 * (hertz - centre) / centre
        figures[f"{name}_s11_db"] = decibels(abs(s11[index]))
        figures[f"{name}_s21_db"] = decibels(abs(s21[index]))
    figures["first_nf_db"] = noise["nf_0p9"] if first == 0 else noise["nf_0p8"]
    figures["second_nf_db"] = noise["nf_1p575"] if band == 0 else noise["nf_1p88"]
    return figures


def setting_params(values, tank):
    params = {}
    for band, first in SETTINGS:
        low = (band, first) == (1, 1) if tank["bank_mode"] == "both_high" else first == 1
        bank = 0.1 if low else 0.9
        params[(band, first)] = {
            "band": band, "band_first": first, "coil_l1": values["l1"] * 1e-9, "coil_l2": values["l2"] * 1e-9,
            "coil_k": values["k"], "coil_lg": values["lg"] * 1e-9, "beside": values["beside"],
            "first_level": values.get(f"first_b{band}f{first}", values["first_high"] if first else values["first_low"]),
            "second_level": 0.1 if band else 0.9, "bank_level": bank,
            "gate_loop_f": values["gate_loop_pf"] * 1e-12}
    return params


def residuals(table, nf_second_db):
    # Offsets in percent at tt, then the soft noise and match terms
    terms = []
    for (corner, band, first), figures in sorted(table.items()):
        for name in ("first_offset_pct", "second_offset_pct"):
            value = figures[name]
            terms.append(value if math.isfinite(value) else 50.0)
        terms.append(3 * max(0.0, figures["second_nf_db"] - nf_second_db))
        terms.append(0.5 * max(0.0, figures["first_s11_db"] + 10))
        terms.append(0.5 * max(0.0, figures["second_s11_db"] + 10))
    return np.array(terms)


def print_table(table):
    print("first_band_search: corner      setting first %  second %  S11 first  S11 second  "
          "S21 first  S21 second  NF first  NF second")
    for key in sorted(table, key=lambda key: (key[2], key[1], CORNERS.index(key[0]))):
        corner, band, first = key
        f = table[key]
        print(f"first_band_search: {corner:<11} b{band}f{first}   {f['first_offset_pct']:7.2f}  {f['second_offset_pct']:8.2f}  "
              f"{f['first_s11_db']:9.1f}  {f['second_s11_db']:10.1f}  {f['first_s21_db']:9.1f}  {f['second_s21_db']:10.1f}  "
              f"{f['first_nf_db']:8.2f}  {f['second_nf_db']:9.2f}")


def search(args):
    from scipy.optimize import least_squares

    tank = {"first_fingers": args.first_fingers, "first_length": args.first_length, "first_place": args.first_place,
            "second_fingers": args.second_fingers, "second_length": args.second_length,
            "bank_fingers": args.bank_fingers, "bank_length": args.bank_length, "bank_mode": args.bank_mode,
            "gate_loop": "gate_loop_pf" in args.free or args.gate_loop_pf > 0}
    values = dict(START, gate_loop_pf=args.gate_loop_pf)
    values.update(json.loads(args.start))
    if args.first_four:
        values.update({f"first_b{band}f{first}": values["first_high"] if first else values["first_low"]
                       for band, first in SETTINGS})
    free = [name for name in args.free.split(",") if name]
    unknown = [name for name in free if name not in values]
    if unknown:
        raise SearchError(f"--free names unknown values: {', '.join(unknown)}")
    low = [LIMITS.get(name, (0.0, 1.0))[0] for name in free]
    high = [LIMITS.get(name, (0.0, 1.0))[1] for name in free]

    print(f"first_band_search: starting {len(CORNERS) * len(SETTINGS)} ngspice processes on {args.base}")
    pool = Pool(args.base, tank, Path(args.out))
    count = [0]

    def solve(vector):
        trial = dict(values, **dict(zip(free, vector)))
        raw = pool.run(setting_params(trial, tank), ["tt"])
        table = {key: figures_of(result, key[1], key[2]) for key, result in raw.items()}
        terms = residuals(table, args.nf_second)
        count[0] += 1
        print(f"first_band_search: step {count[0]}, residual {np.linalg.norm(terms):.3f}, "
              + ", ".join(f"{name} {value:.4g}" for name, value in zip(free, vector)))
        sys.stdout.flush()
        return terms

    # Solve the offsets at tt, then judge the solution at the five corners
    if free:
        origin = np.clip([values[name] for name in free], low, high)
        result = least_squares(solve, origin, bounds=(low, high), diff_step=1e-2, max_nfev=args.steps, x_scale="jac")
        values.update(zip(free, result.x))
    print("first_band_search: solution " + json.dumps({name: round(value, 5) for name, value in values.items()}))
    raw = pool.run(setting_params(values, tank), CORNERS)
    table = {key: figures_of(result, key[1], key[2]) for key, result in raw.items()}
    print_table(table)
    record = {"tank": tank, "values": values,
              "table": {f"{corner} b{band}f{first}": figures for (corner, band, first), figures in table.items()}}
    (Path(args.out) / "solution.json").write_text(json.dumps(record, indent=1))
    print(f"first_band_search: wrote {Path(args.out) / 'solution.json'}")
    pool.close()


def main():
    options = argparse.ArgumentParser(description="Solve the coils, C1's fixed part and the taps of a first-band tank")
    options.add_argument("--base", required=True,
                         help="spec/nf folder of a signoff sim nf run of feasibility/first_band.toml at the five corners")
    options.add_argument("--out", required=True)
    options.add_argument("--first-fingers", type=int, default=36)
    options.add_argument("--first-length", type=float, default=0.5)
    options.add_argument("--first-place", choices=["primary", "shunt_p2"], default="primary",
                         help="C1's place across the primary, or a shunt from p2 to vss outside the plan")
    options.add_argument("--second-fingers", type=int, default=18)
    options.add_argument("--second-length", type=float, default=0.28)
    options.add_argument("--bank-fingers", type=int, default=0, help="second bank on sec")
    options.add_argument("--bank-length", type=float, default=0.28)
    options.add_argument("--bank-mode", choices=["both_high", "first_high"], default="both_high",
                         help="the bank is low with both pins high, or with band_first high")
    options.add_argument("--gate-loop-pf", type=float, default=0.0, help="gate-loop capacitance with band_first high")
    options.add_argument("--first-four", action="store_true", help="give C1's tap a level for each setting")
    options.add_argument("--free", default="l1,l2,k,beside,first_low,first_high")
    options.add_argument("--start", default="{}", help="JSON of starting values")
    options.add_argument("--nf-second", type=float, default=4.4, help="soft limit on the second-band NF at tt, dB")
    options.add_argument("--steps", type=int, default=60)
    args = options.parse_args()
    try:
        search(args)
    except SearchError as error:
        print(f"first_band_search: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
