# Bias point and open-loop gain of the M3 replica loop

import math
from dataclasses import dataclass

import numpy as np

from rfmeasure import MeasureError, report, run
from rfmeasure import bias_point, corebench, drops, wrdata
from rfmeasure import netlist as spice

BREAK_NODE = "loop_break"
DRIVE = "vloop_drive"
INJECT = "iloop_inject"
SWEEP = "ac dec 50 1e3 1e11"
TABLE = "loop_gain.csv"


@dataclass
class Break:
    devices: list
    gate: str
    drain: str
    subcircuit: str
    feeds: list


def find_break(netlist, cell="lna_core"):
    # The reference sits in a loop with a PMOS whose source is the reference's drain and whose
    # drain is the reference's gate, so the loop is found by its shape, not by instance names.
    devices = netlist.flatten(cell)
    pmos = [device for device in devices if device.model == "sg13_lv_pmos"]
    loops = {}
    for device in spice.mos(devices, "sg13_lv_nmos", source="vss"):
        gate, drain = device.terminal("g"), device.terminal("d")
        if gate == drain:
            continue
        if any({p.terminal("s"), p.terminal("d")} == {drain, gate} for p in pmos):
            loops.setdefault((gate, drain), []).append(device)
    if not loops:
        raise spice.NetlistError(
            f"{netlist.path}: no replica loop in {cell} (an NMOS reference whose drain feeds "
            "the source of a PMOS that drives its gate), so there is no break point")
    if len(loops) > 1:
        names = ", ".join(f"gate {gate}, drain {drain}" for gate, drain in loops)
        raise spice.NetlistError(f"{netlist.path}: more than one replica loop ({names})")
    (gate, drain), references = next(iter(loops.items()))
    homes = {(device.subcircuit, tuple(device.path)) for device in references}
    if len(homes) != 1:
        raise spice.NetlistError(
            f"{netlist.path}: the loop's reference devices are spread over "
            f"{len(homes)} instances, so one break cannot cut them all")

    # The loop also closes through the rppd that feeds M3's gate from the reference's gate,
    # because M3 and its reference share their source strap. Its end moves to the break too.
    feeds = [device for device in devices if device.model == "rppd"
             and gate in device.nets[:2] and (device.subcircuit, tuple(device.path)) in homes]

    # Refuse a loop without R_G3, because a break that leaves it closed measures another loop
    if not feeds:
        raise spice.NetlistError(
            f"{netlist.path}: no R_G3 in {cell} (an rppd with one end on {gate}, the gate net "
            "of the replica loop's reference), so the break cannot cut the loop through M3's gate")
    return Break(references, gate, drain, references[0].subcircuit, feeds)


def write_broken(netlist, loop):
    # Move every reference gate onto the break node, which keeps its DC point through a large
    # inductor and takes the AC drive through a large capacitor
    lines = list(netlist.lines)
    gates = []
    for device in loop.devices:
        index = device.line - 1
        words = lines[index].split()
        if len(words) < 5 or words[0].lower() != device.name:
            raise spice.NetlistError(
                f"{netlist.path}: line {device.line} does not start with {device.name} and its "
                "nodes, so its gate cannot be moved")
        gates.append(words[2].lower())
        words[2] = BREAK_NODE
        lines[index] = " ".join(words)
    for device in loop.feeds:
        index = device.line - 1
        words = lines[index].split()
        ends = [k + 1 for k in (0, 1) if device.nets[k] == loop.gate]
        if len(words) < 4 or words[0].lower() != device.name or len(ends) != 1:
            raise spice.NetlistError(
                f"{netlist.path}: line {device.line} is not {device.name} with one end on "
                f"{loop.gate}, so the feed to M3's gate cannot be moved")
        words[ends[0]] = BREAK_NODE
        lines[index] = " ".join(words)

    # Join the break to the first finger's gate piece, which measure() reads as the return, through
    # a voltage source of zero DC volts, and inject current at the break with a second source.
    # The break side's load then stays on the return, and the DC point is the closed loop's own.
    # The other fingers' gate pieces stay on the net through the extracted resistors.
    local_gate = gates[0]
    end = _subcircuit_end(lines, loop.subcircuit, netlist.path)
    lines[end:end] = [
        f"{DRIVE} {BREAK_NODE} {local_gate} dc 0 ac 1",
        f"{INJECT} 0 {BREAK_NODE} dc 0 ac 0",
    ]
    return "\n".join(lines) + "\n"


def _subcircuit_end(lines, name, source):
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif keyword == ".ends" and inside:
            return index
    raise spice.NetlistError(f"{source}: no .ends for subcircuit {name}")


def double_injection(return_voltage, break_voltage, drive_current):
    # Combine the voltage and current loop gains (Middlebrook's double injection), which is exact
    # whatever the impedances on the two sides of the break. The drive current is the current
    # into the source's positive end, the break, during the current injection.
    voltage_gain = -np.asarray(return_voltage) / np.asarray(break_voltage)
    current = np.asarray(drive_current)
    current_gain = current / (1 - current)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def margins(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 3 or len(frequency) != len(gain):
        raise MeasureError("the loop sweep has too few points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the loop sweep frequencies do not rise")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("the loop gain is not finite and non-zero everywhere")

    # Start from the low-frequency gain, which a negative feedback loop has positive
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(
            f"the loop gain starts at {phase[0]:.1f} degrees, so the loop feeds back positively")
    phase -= 360 * round(phase[0] / 360)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, "
                           "below 1 from the start")

    # Unity-gain crossing, interpolated on log frequency and dB
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError(f"the loop gain never falls to 1 up to {frequency[-1]:g} Hz")
    unity_hz, unity_phase = _crossing(frequency, 20 * np.log10(magnitude), phase, below[0], 0.0)
    result = {"phase_margin_deg": 180 + unity_phase, "unity_gain_hz": unity_hz,
              "dc_gain_db": 20 * math.log10(magnitude[0])}

    # Gain margin where the phase first reaches -180 degrees
    past = np.nonzero(phase <= -180)[0]
    if len(past):
        hz, level = _crossing(frequency, phase, 20 * np.log10(magnitude), past[0], -180.0)
        result["gain_margin_db"] = -level
        result["phase_crossover_hz"] = hz
        result["phase_crossover_found"] = 1
    else:
        # Report the margin at the top of the sweep, a lower bound, and say so
        result["gain_margin_db"] = -20 * math.log10(magnitude[-1])
        result["phase_crossover_hz"] = frequency[-1]
        result["phase_crossover_found"] = 0
    return result


def _crossing(frequency, curve, other, index, level):
    if index == 0:
        return float(frequency[0]), float(other[0])
    logs = np.log10(frequency[index - 1:index + 1])
    share = (level - curve[index - 1]) / (curve[index] - curve[index - 1])
    return (float(10 ** (logs[0] + share * (logs[1] - logs[0]))),
            float(other[index - 1] + share * (other[index] - other[index - 1])))


def write_table(path, frequency, gain):
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    rows = ["frequency_hz,gain_db,phase_deg"]
    rows += [f"{hertz:.6e},{20 * math.log10(abs(value)):.4f},{degrees:.3f}"
             for hertz, value, degrees in zip(frequency, gain, phase)]
    path.write_text("\n".join(rows) + "\n")


def measure():
    header, netlist_path, folder = corebench.inputs()
    netlist = spice.parse(netlist_path)
    loop = find_break(netlist)

    # Run the bias point first, because its drops explain a loop that cannot be measured. It adds
    # the headroom, branch currents, supply drops and mirror errors at every corner.
    checks = drops.plan(netlist, spice.core_devices(netlist), loop.devices)
    operating = bias_point.operating(header, netlist_path, folder, checks)

    # Write the broken copy and sweep it once with each injection
    broken = folder / "cells_loop_broken.spice"
    broken.write_text(write_broken(netlist, loop))
    path = loop.devices[0].path
    gate = corebench.node_name(loop.devices[0].piece("g"), corebench.port_nodes(netlist))
    drive = ".".join([corebench.CORE] + path + [BREAK_NODE])
    source = ".".join([corebench.CORE] + path + [DRIVE])
    inject = ".".join([corebench.CORE] + path + [INJECT])
    branch = f"i(v.{source})"
    control = (f"set wr_singlescale\nset wr_vecnames\nsave v({gate}) v({drive}) {branch}\n"
               f"{SWEEP}\nwrdata loop_voltage.txt v({gate}) v({drive})\n"
               f"alter @v.{source}[acmag]=0\nalter @i.{inject}[acmag]=1\n"
               f"{SWEEP}\nwrdata loop_current.txt v({gate}) v({drive}) {branch}")
    corebench.simulate(folder, "loop", corebench.deck(
        "open loop of the M3 replica loop", header, broken, corebench.TESTBENCH, control))

    # Check that each sweep had its own injection, because a lost alter repeats the first
    voltage = wrdata.read(folder / "loop_voltage.txt")
    current = wrdata.read(folder / "loop_current.txt")
    frequency = voltage.real("frequency")
    if not np.array_equal(frequency, current.real("frequency")):
        raise MeasureError("the two injection sweeps do not share their frequencies")
    for table, step, name in ((voltage, 1, "voltage"), (current, 0, "current")):
        across = table.complex(f"v({drive})") - table.complex(f"v({gate})")
        if not np.allclose(across, step, atol=1e-6):
            raise MeasureError(f"the {name} injection's sweep has {abs(across).max():.3g} V "
                               f"across the break, not {step} V")

    # Loop gain, with the sign of negative feedback
    gain = double_injection(voltage.complex(f"v({gate})"), voltage.complex(f"v({drive})"),
                            current.complex(branch))
    write_table(folder / TABLE, frequency, gain)
    try:
        result = margins(frequency, gain)
    except MeasureError as error:
        shown = ", ".join(f"{name} {operating[name]:.4g}" for name in drops.FIGURES)
        raise MeasureError(f"{error} (at the bias point: {shown})") from None
    result["reference_fingers"] = len(loop.devices)
    result.update(operating)
    report(result)


if __name__ == "__main__":
    run(measure)
