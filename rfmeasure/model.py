# Verilog-A model fitted on the simulated core

import math
import re
import subprocess

import numpy as np
from scipy import optimize

from rfmeasure import (FIXED_HZ, SECOND_HZ, MeasureError, grid_index, number_setting, report,
                       run, wrdata)
from rfmeasure import corebench

MODEL_SOURCE = corebench.ROOT / "model" / "homing_band.va"
GRID = (401, 0.5e9, 2.5e9)
SECOND_SPAN = 0.02
TANK_PORTS = ("p1", "p2", "sec")
PORT_OHMS = 50.0
REFERENCE_AMPS = 100e-6
OPERATING_POINT = ["gate_bias", "supply_current", "reference_volts", "buffer_bias",
                   "output_bias"]

# Gate sweep for the third-order term, fitted within FIT_HALF_WIDTH of the bias point
SWEEP_VOLTS = (0.3, 0.8, 0.005)
FIT_HALF_WIDTH = 0.05
FIT_ORDER = 5

# The buffer's coupling capacitor and gate feed keep their design values, and the little gain
# lost across C_c is folded into the buffer's transconductance.
COUPLING_FARAD = 5e-12
BUFFER_FEED_OHMS = 5e3

# Two-tone linearity run
TONE_SPACING_HZ = 10e6
TONE_LEVELS_DBM = (-40.0, -30.0)
TONE_STEP = 2e-12
TONE_SETTLE = 200e-9
TONE_WINDOW = 400e-9
SLOPE_TOLERANCE = {"fundamental": (1.0, 0.1), "third": (3.0, 0.3)}


# Transistor decks

def core_instance(name, nodes):
    ports = [nodes.get(port, "0") for port in ("p1", "p2", "sec", "gate", "src")]
    ports += [nodes.get("pk", "vdd"), nodes.get("rf_out", f"{name}_out")]
    text = (f"x{name} {' '.join(ports)} band 0 {name}_iref vdd 0 lna_core\n"
            f"i{name}_iref vdd {name}_iref {REFERENCE_AMPS:g}\n")

    # Load the output with 50 ohm unless the bench drives it
    if "rf_out" not in nodes:
        text += f"r{name}_out {name}_out 0 {PORT_OHMS:g}\n"
    return text


def inner(name, net):
    return f"v(x{name}.{net})"


def block_bench(vdd):
    # Every block drive has its own copy of the core, so one run holds them all
    lines = ["vdd vdd 0 {vdd}", "vband band_drive 0 0", "rband band_drive band 1k"]
    vectors = []

    # Tank admittance, one copy for each driven port with the others held at 0 V
    for drive in TANK_PORTS:
        name = f"t{drive}"
        lines.append(core_instance(name, {port: f"{name}_{port}" for port in TANK_PORTS}))
        for port in TANK_PORTS:
            lines.append(f"v{name}_{port} {name}_{port} 0 dc 0 ac {int(port == drive)}")
            vectors.append(f"i(v{name}_{port})")

    # Stage from gate to drain, with src and pk at AC ground
    lines.append(core_instance("s", {"gate": "s_gate", "src": "s_src"}))
    lines += ["vs_gate s_gate 0 dc 0 ac 1", "vs_src s_src 0 dc 0"]
    vectors += ["i(vs_gate)", "i(vs_src)"] + [inner("s", net) for net in ("g1", "m1d", "drain")]

    # Stage driven at src, with the gate at AC ground
    lines.append(core_instance("d", {"src": "d_src"}))
    lines.append("vd_src d_src 0 dc 0 ac 1")
    vectors += ["i(vd_src)", inner("d", "g1")]

    # Load and buffer, driven at pk with the gate at AC ground
    lines.append(core_instance("l", {"pk": "l_pk"}))
    lines.append("vl_pk l_pk vdd dc 0 ac 1")
    vectors += ["i(vl_pk)", inner("l", "drain"), inner("l", "out"), "v(l_out)"]

    # Buffer output, driven from a 50 ohm port
    lines.append(core_instance("o", {"rf_out": "o_out"}))
    lines += ["vo_port o_port 0 dc 0 ac 1", f"ro_port o_port o_out {PORT_OHMS:g}"]
    vectors += ["v(o_out)", inner("o", "out"), inner("o", "drain")]

    # Transistor LNA with its coils between 50 ohm ports, on a supply of its own
    lines += ["vdd_lna lna_vdd 0 {vdd}", "xlna lna_in lna_out band 0 lna_iref lna_vdd 0 homing_band",
              f"ilna_iref lna_vdd lna_iref {REFERENCE_AMPS:g}",
              "vlna_port lna_port 0 dc 0 ac 1", f"rlna_port lna_port lna_in {PORT_OHMS:g}",
              f"rlna_out lna_out 0 {PORT_OHMS:g}"]
    vectors += ["v(lna_in)", "v(lna_out)"]

    # Gate of a copy forced for the drain current sweep
    lines.append(core_instance("g", {"pk": "g_pk"}))
    lines += ["vg_pk vdd g_pk dc 0", "vg_force xg.g1 0 dc 0.5"]

    # Buffer gate of a copy forced, with its output held at its bias point
    lines.append(core_instance("b", {}))
    lines += ["vb_force xb.g3 0 dc 0.5", "vb_out xb.out 0 dc 0.8"]

    operating = [inner("s", "g1"), "-i(vdd_lna)", "v(lna_iref)", inner("s", "g3"),
                 inner("s", "out")]
    points, start, stop = GRID
    sweep = f"ac lin {points} {start:g} {stop:g}"
    control = "\n".join([
        "set wr_singlescale", "set wr_vecnames", "op",
        "let gate_bias = " + operating[0], "let supply_current = " + operating[1],
        "let reference_volts = " + operating[2], "let buffer_bias = " + operating[3],
        "let output_bias = " + operating[4],
        "print gate_bias supply_current reference_volts buffer_bias output_bias",
        "set output_volts = $&output_bias",
        "save " + " ".join(vectors), sweep, "wrdata blocks_low.txt " + " ".join(vectors),
        f"alter vband dc={vdd:g}", sweep, "wrdata blocks_high.txt " + " ".join(vectors),
        "alter vband dc=0", "alter vb_out dc = $output_volts", "save i(vg_pk) i(vb_out)",
        "dc vg_force {:g} {:g} {:g}".format(*SWEEP_VOLTS), "wrdata blocks_sweep.txt i(vg_pk)",
        "dc vb_force {:g} {:g} {:g}".format(*SWEEP_VOLTS),
        "wrdata blocks_buffer_sweep.txt i(vb_out)"])
    return "\n".join(lines), control


# Fits

def linear_fit(columns, target, names, source):
    # Solve for real unknowns from complex equations, real and imaginary parts stacked
    matrix = np.column_stack([np.concatenate([column.real, column.imag]) for column in columns])
    vector = np.concatenate([target.real, target.imag])
    scale = np.max(np.abs(matrix), axis=0)
    if np.any(scale == 0) or not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(vector)):
        raise MeasureError(f"{source}: the fit of {', '.join(names)} has no usable data")
    solution, *_ = np.linalg.lstsq(matrix / scale, vector, rcond=None)
    solution = solution / scale
    residual = matrix @ solution - vector
    error = float(np.linalg.norm(residual) / max(np.linalg.norm(vector), 1e-300))
    return dict(zip(names, solution)), error


def relative(model, measured):
    difference = (model - measured) / np.abs(measured)
    return np.concatenate([difference.real, difference.imag])


def positive(values, source):
    bad = [f"{name} = {value:.4g}" for name, value in values.items()
           if not math.isfinite(value) or value < 0]
    if bad:
        raise MeasureError(f"{source}: the fit gives values that cannot be physical "
                           f"({', '.join(bad)})")
    return values


def fit_tank(omega, admittance):
    # C1 between p1 and p2, the plates' capacitance to ground, the varactor in series with its loss
    between = -1 / admittance[:, 0, 1]
    secondary = 1 / admittance[:, 2, 2]
    one = np.ones_like(omega)
    c1, error_c1 = linear_fit([one, 1 / (1j * omega)], between, ["r1", "inverse"], "tank C1")
    plates, error_plates = linear_fit(
        [1j * omega], admittance[:, 0, 0] + admittance[:, 0, 1], ["cp1"], "tank p1")
    plate2, error_plate2 = linear_fit(
        [1j * omega], admittance[:, 1, 1] + admittance[:, 0, 1], ["cp2"], "tank p2")
    varactor, error_var = linear_fit([one, 1 / (1j * omega)], secondary, ["r2", "inverse"],
                                     "tank C2")
    values = {"c1": 1 / c1["inverse"], "cp1": plates["cp1"], "cp2": plate2["cp2"],
              "c2": 1 / varactor["inverse"], "r2": varactor["r2"]}
    return positive(values, "tank"), max(error_c1, error_plates, error_plate2, error_var)


def fit_input(omega, gate_drive, source_drive):
    for name, drive in (("gate", gate_drive), ("src", source_drive)):
        if not all(np.all(np.isfinite(values)) for values in drive.values()):
            raise MeasureError(f"input stage: the {name} drive holds values that are not finite")

    # C_in and its bottom plate from the gate current
    g1 = gate_drive["g1"]
    plates, error_plates = linear_fit([1j * omega * np.ones_like(g1), 1j * omega * (1 - g1)],
                                      gate_drive["gate_current"], ["cbp", "cin"], "gate")
    if not plates["cin"] > 0:
        raise MeasureError(f"input stage: the fit gives C_in = {plates['cin']:.4g}, which cannot "
                           "be physical")

    # M1 between g1 and src, driven from the gate and from src in turn
    from_source = source_drive["g1"]
    drives = [(g1, np.zeros_like(g1), 1j * omega * plates["cin"] * (1 - g1),
               gate_drive["src_current"]),
              (from_source, np.ones_like(g1), -1j * omega * plates["cin"] * from_source,
               source_drive["src_current"])]

    def currents(x, g1_volts, src_volts):
        gb, cgx, cg, rg, gm, tau, csrc, gmbs, cref, gref = (
            x[0] * 1e-3, x[1] * 1e-12, x[2] * 1e-12, x[3], x[4] * 1e-3, x[5] * 1e-12,
            x[6] * 1e-12, x[7] * 1e-3, x[8] * 1e-12, x[9] * 1e-3)
        inner_gate = (g1_volts / rg + 1j * omega * cg * src_volts) / (1 / rg + 1j * omega * cg)

        # The M1 reference hangs between R_b from g1 and its own source on src
        reference = (gb * g1_volts + gref * src_volts) / (gb + gref + 1j * omega * cref)
        into_g1 = (gb * (g1_volts - reference) + 1j * omega * cgx * g1_volts
                   + (g1_volts - inner_gate) / rg)
        drain_current = (gm * (inner_gate - src_volts) / (1 + 1j * omega * tau)
                         - gmbs * src_volts)
        out_of_src = (drain_current + 1j * omega * cg * (inner_gate - src_volts)
                      - 1j * omega * csrc * src_volts + gref * (reference - src_volts))
        return into_g1, out_of_src

    def residual(x):
        parts = []
        for g1_volts, src_volts, into_g1, out_of_src in drives:
            model_g1, model_src = currents(x, g1_volts, src_volts)
            parts += [relative(model_g1, into_g1), relative(model_src, out_of_src)]
        return np.concatenate(parts)

    start = [0.3, 0.1, 1.0, 5.0, 80.0, 1.0, 0.1, 10.0, 2.0, 10.0]
    result = optimize.least_squares(residual, start,
                                    bounds=([0] * len(start), [np.inf] * len(start)))
    if not result.success:
        raise MeasureError(f"input stage: the fit of M1 failed ({result.message})")
    x = result.x
    values = dict(plates)
    values.update({"gb": x[0] * 1e-3, "cgx": x[1] * 1e-12, "cg": x[2] * 1e-12, "rg": x[3],
                   "gm": x[4] * 1e-3, "tau": x[5] * 1e-12, "csrc": x[6] * 1e-12,
                   "gmbs": x[7] * 1e-3, "cref": x[8] * 1e-12, "gref": x[9] * 1e-3})
    error = float(np.sqrt(np.mean(result.fun ** 2)))
    return positive(values, "input stage"), max(error_plates, error)


def fit_output(omega, port, out):
    # C_out and its bottom plate from the current into rf_out
    current = (1 - port) / PORT_OHMS
    values, error = linear_fit([1j * omega * port, 1j * omega * (port - out)], current,
                               ["crf", "cout"], "output")
    return positive(values, "output"), error


def coupling(omega):
    return 1j * omega * COUPLING_FARAD / (1j * omega * COUPLING_FARAD + 1 / BUFFER_FEED_OHMS)


def fit_buffer(omega, output, load, capacitors):
    # Solve KCL at out in both drives for gmb, the output conductance and capacitance, and Cf
    feed = coupling(omega)
    cout = capacitors["cout"]
    rows, targets = [], []
    for drain, out, port in ((output["drain"], output["out"], output["port"]),
                             (load["drain"], load["out"], load["port"])):
        rows.append([feed * drain, out, 1j * omega * out, 1j * omega * (out - drain)])
        targets.append(1j * omega * cout * (port - out))
    columns = [np.concatenate([row[index] for row in rows]) for index in range(4)]
    values, error = linear_fit(columns, np.concatenate(targets), ["gmb", "gout", "co", "cf"],
                               "buffer")
    return positive({name: value for name, value in values.items() if name != "gmb"},
                    "buffer") | {"gmb": values["gmb"]}, error


def fit_load(omega, load, buffer):
    # R_L and pk's capacitance from the pk current, then the drain's own admittance
    values, error_rl = linear_fit([1j * omega * np.ones_like(load["drain"]), 1 - load["drain"]],
                                  load["pk_current"], ["cpk", "gl"], "load")
    shunt = (1 - load["drain"]) * values["gl"] / load["drain"]
    feed = 1 / (1 / (1j * omega * COUPLING_FARAD) + BUFFER_FEED_OHMS)
    own = shunt - 1j * omega * buffer["cf"] * (1 - load["out"] / load["drain"]) - feed
    drain, error_drain = linear_fit([np.ones_like(omega), 1j * omega], own, ["gd", "cd"], "drain")

    # The drawn feed loads the drain less than its design value at the cold corners, so gd may
    # fall a little below zero, but the drain's whole conductance to ground must not.
    positive({"rl": 1 / values["gl"], "cpk": values["cpk"], "cd": drain["cd"],
              "drain conductance": drain["gd"] + 1 / BUFFER_FEED_OHMS}, "load")
    result = {"rl": 1 / values["gl"], "cpk": values["cpk"], "gd": drain["gd"], "cd": drain["cd"]}
    return result, max(error_rl, error_drain), shunt + values["gl"]


def fit_stage(omega, stage, gate, drain_admittance):
    # Cascode from the drain current that it delivers, then the capacitance at its source
    cascode = drain_admittance * stage["drain"] / stage["m1d"]
    gmc, error_gmc = linear_fit([np.ones_like(omega)], cascode, ["gmc"], "cascode")
    inner_gate = stage["g1"] / (1 + 1j * omega * gate["rg"] * gate["cg"])
    drain_current = gate["gm"] * inner_gate / (1 + 1j * omega * gate["tau"])
    values, _ = linear_fit([1j * omega * stage["m1d"]],
                           -drain_current - gmc["gmc"] * stage["m1d"], ["cm"], "cascode")

    # Judge the fit on the source node's voltage, not on the small current that sets cm
    model = -drain_current / (gmc["gmc"] + 1j * omega * values["cm"])
    error_m1d = float(np.sqrt(np.mean(np.abs(model / stage["m1d"] - 1) ** 2)))
    return positive({"gmc": gmc["gmc"], "cm": values["cm"]}, "stage"), max(error_gmc, error_m1d)


def third_order(volts, amps, bias):
    # Expand the drain current about the bias point
    near = np.abs(volts - bias) <= FIT_HALF_WIDTH + 1e-9
    if np.count_nonzero(near) < FIT_ORDER + 3:
        raise MeasureError(f"the gate sweep has too few points within {FIT_HALF_WIDTH:g} V of "
                           f"the bias point {bias:.4f} V")
    coefficients = np.polynomial.polynomial.polyfit(volts[near] - bias, amps[near], FIT_ORDER)
    return {"gm_dc": coefficients[1], "gm2": coefficients[2], "gm3": coefficients[3]}


# Model decks

def coil_values(path=corebench.CIRCUIT / "homing_band.spice"):
    # Read the coil values that the LNA is built with, so that the model uses the same ones
    text = path.read_text()
    found = {}
    patterns = {"l1": r"\btransformer\b.*\bl1=(\S+)", "l2": r"\btransformer\b.*\bl2=(\S+)",
                "k": r"\btransformer\b.*\bk=(\S+)", "lg": r"^xlg\s.*\bl=(\S+)",
                "ls": r"^xls\s.*\bl=(\S+)", "lpk": r"^xlpk\s.*\bl=(\S+)"}
    for name, pattern in patterns.items():
        matches = re.findall(pattern, text, re.I | re.M)
        if len(matches) != 1:
            raise MeasureError(f"{path}: expected one value of {name}, found {len(matches)}")
        found[name] = spice_number(matches[0], path)
    return found


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9}


def spice_number(text, source):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if match is None:
        raise MeasureError(f"{source}: {text!r} is not a number")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def model_card(parameters):
    return ".model lna_model homing_band " + " ".join(
        f"{name}={value:.9g}" for name, value in parameters.items())


def model_instance(name, node_in, node_out, vdd_node="vdd"):
    return (f"n{name} {node_in} {node_out} band {name}_iref {vdd_node} 0 lna_model\n"
            f"i{name}_iref {vdd_node} {name}_iref {REFERENCE_AMPS:g}\n")


def model_deck(title, osdi, parameters, body, control):
    return (f"* {title}\n.control\npre_osdi {osdi}\n.endc\n{model_card(parameters)}\n{body}\n"
            f".control\nset num_threads=1\n{control}\n.endc\n.end\n")


def ac_bench(vdd):
    body = "\n".join([
        f"vdd vdd 0 {vdd:g}", "vband band_drive 0 0", "rband band_drive band 1k",
        model_instance("lna", "lna_in", "lna_out"),
        "vport lna_port 0 dc 0 ac 1", f"rport lna_port lna_in {PORT_OHMS:g}",
        f"rload lna_out 0 {PORT_OHMS:g}"])
    points, start, stop = GRID
    sweep = f"ac lin {points} {start:g} {stop:g}"
    control = "\n".join(["set wr_singlescale", "set wr_vecnames", "op", sweep,
                         "wrdata model_low.txt v(lna_in) v(lna_out)", f"alter vband dc={vdd:g}",
                         sweep, "wrdata model_high.txt v(lna_in) v(lna_out)"])
    return body, control


def tone_amplitude(dbm):
    # Peak EMF of a 50 ohm source that delivers this power to a matched load
    return 2 * math.sqrt(2 * PORT_OHMS * 1e-3 * 10 ** (dbm / 10))


def tone_bench(vdd):
    low, high = FIXED_HZ - TONE_SPACING_HZ / 2, FIXED_HZ + TONE_SPACING_HZ / 2
    lines = [f"vdd vdd 0 {vdd:g}", "vband band 0 0"]
    for index, level in enumerate(TONE_LEVELS_DBM):
        amplitude = tone_amplitude(level)
        lines += [model_instance(f"tone{index}", f"tone{index}_in", f"tone{index}_out"),
                  f"va{index} tone{index}_a 0 sin(0 {amplitude:.6g} {low:g})",
                  f"vb{index} tone{index}_source tone{index}_a sin(0 {amplitude:.6g} {high:g})",
                  f"rs{index} tone{index}_source tone{index}_in {PORT_OHMS:g}",
                  f"rl{index} tone{index}_out 0 {PORT_OHMS:g}"]
    signals = " ".join(f"v(tone{index}_source) v(tone{index}_out)"
                       for index in range(len(TONE_LEVELS_DBM)))
    stop = TONE_SETTLE + TONE_WINDOW
    control = "\n".join([
        "set wr_singlescale", "set wr_vecnames", f"save {signals}",
        f"tran {TONE_STEP:g} {stop:g} {TONE_SETTLE:g} {TONE_STEP:g}",
        f"linearize {signals}", f"wrdata tones.txt {signals}"])
    return "\n".join(lines), control


# Figures

def second_band_error(frequency, transistor_db, model_db):
    # Largest |model - transistors| over each second band, centre and 2% either side
    worst = None
    for band, centre in SECOND_HZ.items():
        inside = np.abs(frequency - centre) <= SECOND_SPAN * centre + 1.0
        if not np.any(inside):
            raise MeasureError(f"no frequency point within {100 * SECOND_SPAN:g}% of "
                               f"{centre / 1e9:g} GHz")
        difference = np.abs(np.asarray(model_db[band])[inside] -
                            np.asarray(transistor_db[band])[inside])
        if not np.all(np.isfinite(difference)):
            raise MeasureError(f"S21 is not finite near {centre / 1e9:g} GHz")
        largest = float(np.max(difference))
        worst = largest if worst is None else max(worst, largest)
    return worst


def tone_amplitude_at(samples, step, hertz):
    # Peak amplitude of one tone, from one DFT bin of a Hann-windowed record
    count = len(samples)
    window = np.hanning(count)
    phasor = np.exp(-2j * np.pi * hertz * step * np.arange(count))
    return 2 * abs(np.dot(samples * window, phasor)) / np.sum(window)


def tone_power(samples, step, hertz):
    # Power of one tone into the 50 ohm load
    amplitude = tone_amplitude_at(samples, step, hertz)
    return 10 * math.log10(max(amplitude ** 2 / (2 * PORT_OHMS) / 1e-3, 1e-30))


def available_power(samples, step, hertz):
    # Power that a 50 ohm source of this EMF delivers to a matched load
    return tone_power(samples, step, hertz) - 10 * math.log10(4)


def intercept(levels, fundamental, third):
    # Input intercept from two levels, after checking the slopes of both products
    rise = levels[1] - levels[0]
    if not rise > 1:
        raise MeasureError(f"the two input levels ({levels[0]:.2f} and {levels[1]:.2f} dBm) "
                           "must be at least 1 dB apart, the lower first")
    slopes = {"fundamental": (fundamental[1] - fundamental[0]) / rise,
              "third": (third[1] - third[0]) / rise}
    for name, (expected, tolerance) in SLOPE_TOLERANCE.items():
        if abs(slopes[name] - expected) > tolerance:
            raise MeasureError(
                f"the {name} product rises {slopes[name]:.3f} dB/dB between "
                f"{levels[0]:.2f} and {levels[1]:.2f} dBm, not {expected:g} within "
                f"{tolerance:g}, so these levels cannot give an intercept")
    return levels[0] + (fundamental[0] - third[0]) / 2, slopes


def measure_tones(path, step, settle, length):
    # Read both drive levels, each a pair of tones around 0.9 GHz
    table = wrdata.read(path)
    time = table.real("time")
    if len(time) < 3 or abs(float(np.median(np.diff(time))) - step) > 1e-3 * step:
        raise MeasureError(f"{path}: not on a uniform {step:g} s grid")
    record = (time >= settle - step / 2) & (time < settle + length - step / 2)
    if abs(np.count_nonzero(record) * step - length) > step:
        raise MeasureError(f"{path}: the data does not hold {length:g} s from {settle:g} s")
    low, high = FIXED_HZ - TONE_SPACING_HZ / 2, FIXED_HZ + TONE_SPACING_HZ / 2
    levels, fundamental, third = [], [], []
    for index in range(2):
        source = table.real(f"v(tone{index}_source)")[record]
        output = table.real(f"v(tone{index}_out)")[record]
        levels.append((available_power(source, step, low) +
                       available_power(source, step, high)) / 2)
        fundamental.append((tone_power(output, step, low) + tone_power(output, step, high)) / 2)
        third.append((tone_power(output, step, 2 * low - high) +
                      tone_power(output, step, 2 * high - low)) / 2)
    iip3, slopes = intercept(levels, fundamental, third)
    return {"iip3_fixed_dbm": iip3, "tone_low_level_dbm": levels[0],
            "tone_high_level_dbm": levels[1], "tone_fundamental_slope": slopes["fundamental"],
            "tone_third_slope": slopes["third"],
            "tone_third_below_fundamental_db": fundamental[0] - third[0]}


# Bench

def compile_model(folder):
    target = folder / "homing_band.osdi"
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)],
                            capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        log = folder / "openvaf.log"
        raise MeasureError(f"openvaf could not compile {MODEL_SOURCE} (log {log})")
    return target


def read_blocks(folder, name):
    table = wrdata.read(folder / name)
    frequency = table.real("frequency")
    complex_vector = table.complex
    admittance = np.zeros((len(frequency), 3, 3), dtype=complex)
    for column, drive in enumerate(TANK_PORTS):
        for row, port in enumerate(TANK_PORTS):
            admittance[:, row, column] = -complex_vector(f"i(vt{drive}_{port})")
    blocks = {
        "frequency": frequency,
        "tank": admittance,
        "stage": {net: complex_vector(f"v(xs.{net})") for net in ("g1", "m1d", "drain")},
        "gate_drive": {"gate_current": -complex_vector("i(vs_gate)"),
                       "src_current": complex_vector("i(vs_src)"),
                       "g1": complex_vector("v(xs.g1)")},
        "source_drive": {"src_current": complex_vector("i(vd_src)"),
                         "g1": complex_vector("v(xd.g1)")},
        "load": {"pk_current": -complex_vector("i(vl_pk)"), "drain": complex_vector("v(xl.drain)"),
                 "out": complex_vector("v(xl.out)"), "port": complex_vector("v(l_out)")},
        "output": {"port": complex_vector("v(o_out)"), "out": complex_vector("v(xo.out)"),
                   "drain": complex_vector("v(xo.drain)")},
        "s21": 2 * complex_vector("v(lna_out)"),
    }
    return blocks


def fit(folder, printed, vdd):
    low = read_blocks(folder, "blocks_low.txt")
    high = read_blocks(folder, "blocks_high.txt")
    omega = 2 * math.pi * low["frequency"]
    if len(omega) != GRID[0] or np.any(np.abs(high["frequency"] - low["frequency"]) > 1e3):
        raise MeasureError(f"{folder}: the two block sweeps are not on the {GRID[0]}-point grid")
    errors = {}

    # Fit every block in turn
    print("fitting the tank in both pin settings")
    tank_low, errors["tank_low"] = fit_tank(omega, low["tank"])
    tank_high, errors["tank_high"] = fit_tank(omega, high["tank"])
    print("fitting the input stage, output, buffer and load")
    gate, errors["input"] = fit_input(omega, low["gate_drive"], low["source_drive"])
    output, errors["output"] = fit_output(omega, low["output"]["port"], low["output"]["out"])
    buffer, errors["buffer"] = fit_buffer(omega, low["output"], low["load"], output)
    load, errors["load"], drain_admittance = fit_load(omega, low["load"], buffer)
    stage, errors["stage"] = fit_stage(omega, low["stage"], gate, drain_admittance)

    # Take the third-order terms from the drain current sweeps
    sweep = wrdata.read(folder / "blocks_sweep.txt")
    terms = third_order(sweep.real("v-sweep"), sweep.real("i(vg_pk)"), printed["gate_bias"])
    sweep = wrdata.read(folder / "blocks_buffer_sweep.txt")
    buffer_terms = third_order(sweep.real("v-sweep"), -sweep.real("i(vb_out)"),
                               printed["buffer_bias"])

    # Scale the buffer's polynomial to the drain voltage that the model's buffer senses,
    # because the fitted gmb folds in the loss of the coupling capacitor
    coupling_ratio = buffer["gmb"] / buffer_terms["gm_dc"]
    terms.update({"gmb_dc": buffer_terms["gm_dc"],
                  "gmb2": buffer_terms["gm2"] * coupling_ratio ** 2,
                  "gmb3": buffer_terms["gm3"] * coupling_ratio ** 3})

    parameters = coil_values()
    parameters.update({
        "c1": (tank_low["c1"] + tank_high["c1"]) / 2,
        "cp1": (tank_low["cp1"] + tank_high["cp1"]) / 2,
        "cp2": (tank_low["cp2"] + tank_high["cp2"]) / 2,
        "c2_low": tank_low["c2"], "c2_high": tank_high["c2"],
        "r2_low": tank_low["r2"], "r2_high": tank_high["r2"],
        "cbp": gate["cbp"], "cin": gate["cin"], "gb": gate["gb"], "cg": gate["cg"],
        "rg": gate["rg"], "cgx": gate["cgx"], "csrc": gate["csrc"], "gm": gate["gm"],
        "tau": gate["tau"], "gmbs": gate["gmbs"], "cref": gate["cref"], "gref": gate["gref"],
        "gm2": terms["gm2"], "gm3": terms["gm3"],
        "gmc": stage["gmc"], "cm": stage["cm"], "rl": load["rl"], "cpk": load["cpk"],
        "gd": load["gd"], "cd": load["cd"], "cc": COUPLING_FARAD, "rb3": BUFFER_FEED_OHMS,
        "gmb": buffer["gmb"], "gmb2": terms["gmb2"], "gmb3": terms["gmb3"],
        "gout": buffer["gout"], "co": buffer["co"], "cf": buffer["cf"],
        "cout": output["cout"], "crf": output["crf"],
        "band_threshold": vdd / 2, "band_width": vdd / 20,
        "viref": printed["reference_volts"],
        "idd": printed["supply_current"] - REFERENCE_AMPS,
    })
    return parameters, errors, terms, low, high


def measure():
    header, netlist, folder = corebench.inputs()
    vdd = number_setting(None, "SIGNOFF_VDD", "the supply voltage")
    if not vdd > 0:
        raise MeasureError(f"the supply voltage must be positive, not {vdd:g}")

    # Simulate the blocks of the core and the transistor LNA
    print("simulating the core's blocks and the transistor LNA")
    body, control = block_bench(vdd)
    text = corebench.simulate(folder, "blocks", corebench.deck(
        "blocks of homing-band for the model fit", header, netlist, body, control))
    printed = corebench.values(text, OPERATING_POINT, folder / "blocks.log")
    parameters, errors, terms, low, high = fit(folder, printed, vdd)
    (folder / "model_card.spice").write_text(
        "* homing-band model card, written by rfmeasure.model from this run's fit\n"
        + model_card(parameters) + "\n")

    # Run the model beside the transistors
    print("compiling and running the model")
    osdi = compile_model(folder)
    body, control = ac_bench(vdd)
    corebench.simulate(folder, "model_ac", model_deck("homing-band model, S-parameters", osdi,
                                                      parameters, body, control))
    frequency = low["frequency"]
    transistor_db, model_db = {}, {}
    for band, blocks, name in ((0, low, "model_low.txt"), (1, high, "model_high.txt")):
        table = wrdata.read(folder / name)
        if np.any(np.abs(table.real("frequency") - frequency) > 1e3):
            raise MeasureError(f"{table.path}: not on the grid of the block sweep")
        transistor_db[band] = 20 * np.log10(np.abs(blocks["s21"]))
        model_db[band] = 20 * np.log10(np.abs(2 * table.complex("v(lna_out)")))
    write_comparison(folder / "model_s21.txt", frequency, transistor_db, model_db)

    # Two tones at 0.9 GHz through the model
    print("running two tones through the model")
    body, control = tone_bench(vdd)
    corebench.simulate(folder, "model_tones", model_deck("homing-band model, two tones", osdi,
                                                         parameters, body, control))

    figures = {"s21_second_error_db": second_band_error(frequency, transistor_db, model_db)}
    figures.update(measure_tones(folder / "tones.txt", TONE_STEP, TONE_SETTLE, TONE_WINDOW))
    fixed = grid_index(frequency, FIXED_HZ, folder / "model_low.txt")
    for band, setting in ((0, "low"), (1, "high")):
        second = grid_index(frequency, SECOND_HZ[band], folder / "model_low.txt")
        figures[f"model_s21_fixed_{setting}_db"] = float(model_db[band][fixed])
        figures[f"model_s21_second_{setting}_db"] = float(model_db[band][second])
        figures[f"transistor_s21_fixed_{setting}_db"] = float(transistor_db[band][fixed])
        figures[f"transistor_s21_second_{setting}_db"] = float(transistor_db[band][second])
    figures.update({f"fit_error_{name}_pct": 100 * value for name, value in errors.items()})
    figures.update({"gm_ms": 1e3 * parameters["gm"], "gm_dc_ms": 1e3 * terms["gm_dc"],
                    "gmbs_ms": 1e3 * parameters["gmbs"], "gref_ms": 1e3 * parameters["gref"],
                    "gm3_ma_per_v3": 1e3 * parameters["gm3"],
                    "gmb_ms": 1e3 * parameters["gmb"], "gmb_dc_ms": 1e3 * terms["gmb_dc"],
                    "gmb3_ma_per_v3": 1e3 * parameters["gmb3"], "c1_pf": 1e12 * parameters["c1"],
                    "c2_low_pf": 1e12 * parameters["c2_low"],
                    "c2_high_pf": 1e12 * parameters["c2_high"]})
    report(figures)


def write_comparison(path, frequency, transistor_db, model_db):
    rows = [(hertz, band, transistor_db[band][index], model_db[band][index])
            for band in (0, 1) for index, hertz in enumerate(frequency)]
    np.savetxt(path, rows, fmt=["%.6e", "%d", "%.6f", "%.6f"],
               header="frequency_hz band s21_transistor_db s21_model_db", comments="")


if __name__ == "__main__":
    run(measure)
