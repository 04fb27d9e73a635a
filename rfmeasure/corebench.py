# Decks around the simulated core

import math
import os
import re
import subprocess
from pathlib import Path

from rfmeasure import MeasureError, run_folder
from rfmeasure import netlist as spice

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "circuit"
VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$", re.I)
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                     r"no such (vector|command)|unable to open|undefined parameter|"
                     r"too (few|many) parameters", re.I)

# Instance path of the core in TESTBENCH
CORE = "xdut.xcore"

TESTBENCH = """
xdut rf_in rf_out band 0 iref vdd 0 homing_band
vdd vdd 0 {vdd}
iref vdd iref 100u

* Band pin through its 1 kohm source
vband band_drive 0 {band*vdd}
rband band_drive band 1k

* Quiet 50 ohm ports
rport1 rf_in 0 50
rport2 rf_out 0 50
"""


def environment_file(variable):
    value = os.environ.get(variable)
    if not value:
        raise MeasureError(f"${variable} is not set; run this bench through signoff")
    path = Path(value)
    if not path.is_file():
        raise MeasureError(f"${variable} names {path}, which does not exist")
    return path


def inputs():
    folder = run_folder(os.environ.get("SIGNOFF_DIR"))
    return environment_file("SIGNOFF_HEADER"), environment_file("SIGNOFF_NETLIST"), folder


def wrapper():
    # Take the coils and the homing_band level, but not the schematic core
    text = (CIRCUIT / "homing_band.spice").read_text()
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match is None:
            lines.append(line)
        elif Path(match[1]).name != "lna_core.spice":
            lines.append(f".include {CIRCUIT / match[1]}")
    return "\n".join(lines) + "\n"


def wiring(netlist):
    # The sign-off views define lna_core_wiring empty and carry no well junction, so take
    # what the netlist lacks from circuit/lna_core.spice: the schematic's estimated wire loads,
    # and the array's well junction, which every view keeps beside the core
    text = Path(netlist).read_text()
    source = (CIRCUIT / "lna_core.spice").read_text()
    parts = []
    for name in ("lna_core_wiring", "lna_core_well"):
        if re.search(rf"^\s*\.subckt\s+{name}\b", text, re.I | re.M):
            continue
        match = re.search(rf"^\s*\.subckt\s+{name}\b.*?^\s*\.ends\b[^\n]*\n", source,
                          re.I | re.M | re.S)
        if match is None:
            raise MeasureError(f"{CIRCUIT / 'lna_core.spice'} has no subcircuit {name}")
        parts.append(match[0])
    return "".join(parts)


def deck(title, header, netlist, body, control):
    return (f"* {title}\n.include {header}\n.param band=0\n.include {netlist}\n"
            f"{wiring(netlist)}{wrapper()}{body}\n"
            f".control\nset num_threads=1\n{control}\n.endc\n.end\n")


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True)
    log.write_text(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit status {result.returncode}"
        raise MeasureError(f"ngspice failed on {path}: {reason} (log {log})")
    return result.stdout


def values(text, names, source):
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1].lower() in names:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise MeasureError(f"{source}: {match[1]} is not a number ({match[2]})") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: no value printed for {', '.join(missing[:5])}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise MeasureError(f"{source}: {', '.join(bad)} is not finite")
    return found


def port_nodes(netlist, cell="lna_core"):
    # Follow each port of the core out through homing_band to the testbench net it lands on
    ports = netlist.subcircuits[cell].ports
    wrapper = spice.parse(CIRCUIT / "homing_band.spice").subcircuits.get("homing_band")
    outer, inner = CORE.split(".")
    instances = [] if wrapper is None else [
        element for element in wrapper.elements if element.name == inner]
    if len(instances) != 1:
        raise MeasureError(f"homing_band has no single instance {inner} of the core")
    if len(instances[0].nodes) != len(ports):
        raise MeasureError(f"{netlist.path}: {cell} has {len(ports)} ports, but homing_band "
                           f"connects {len(instances[0].nodes)}")
    bench = [line.split() for line in TESTBENCH.splitlines()]
    top = [words[1:-1] for words in bench if words and words[0].lower() == outer]
    if len(top) != 1 or len(top[0]) != len(wrapper.ports):
        raise MeasureError(f"the testbench has no instance {outer} of homing_band")
    levels = dict(zip(wrapper.ports, [node.lower() for node in top[0]]))
    nodes = {}
    for port, node in zip(ports, instances[0].nodes):
        net = levels.get(node, f"{outer}.{node}")
        nodes[port] = "0" if net in ("0", "gnd") else net
    return nodes


def node_name(node, ports):
    # A node of the core as the simulator names it, ports by the net outside
    return ports.get(node) or f"{CORE}.{node}"
