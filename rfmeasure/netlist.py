# SPICE netlist reader for the simulated core

import re
from dataclasses import dataclass, field
from pathlib import Path

from rfmeasure import MeasureError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(MeasureError):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)
    source: Path = None
    line: int = 0


@dataclass
class Device:
    path: list
    name: str
    model: str
    nets: list
    nodes: list
    params: dict
    subcircuit: str
    line: int
    reversed: bool = False

    def turned(self):
        # The same device read with drain and source exchanged
        nets = [self.nets[2], self.nets[1], self.nets[0]] + self.nets[3:]
        nodes = [self.nodes[2], self.nodes[1], self.nodes[0]] + self.nodes[3:]
        return Device(self.path, self.name, self.model, nets, nodes, self.params,
                      self.subcircuit, self.line, not self.reversed)

    @property
    def instance(self):
        # Dotted path below the core instance, as the simulator names it
        return ".".join(self.path + [self.name])

    def terminal(self, role):
        return self.nets[self._index(role)]

    def piece(self, role):
        # The node this terminal touches, which in the rc view is a piece of the net
        return self.nodes[self._index(role)]

    def _index(self, role):
        index = "dgsb".index(role)
        if index >= len(self.nets):
            raise NetlistError(f"device {self.instance} has no terminal {role}")
        return index


@dataclass
class Netlist:
    path: Path
    lines: list
    subcircuits: dict

    def flatten(self, top):
        if top not in self.subcircuits:
            raise NetlistError(f"{self.path}: no subcircuit {top}")
        devices = []
        self._expand(top, [], {port: port for port in self.subcircuits[top].ports},
                     {port: port for port in self.subcircuits[top].ports}, devices, [top])
        return devices

    def _expand(self, name, path, nets, nodes, devices, stack):
        cell = self.subcircuits[name]
        for element in cell.elements:
            local = [(nets.get(node) or flat_net(path, node)) for node in element.nodes]
            dotted = [(nodes.get(node) or ".".join(path + [node])) for node in element.nodes]
            child = element.model
            if element.name[0] == "x" and child in self.subcircuits:
                if child in stack:
                    raise NetlistError(f"{self.path}: subcircuit {child} instantiates itself")
                ports = self.subcircuits[child].ports
                if len(ports) != len(element.nodes):
                    raise NetlistError(
                        f"{self.path}: line {element.line}: {element.name} gives "
                        f"{len(element.nodes)} nodes to {child}, which has {len(ports)} ports")
                self._expand(child, path + [element.name], dict(zip(ports, local)),
                             dict(zip(ports, dotted)), devices, stack + [child])
            else:
                devices.append(Device(path, element.name, child, local, dotted,
                                      element.params, name, element.line))


def flat_net(path, node):
    # A net inside an instance reads as the extractor writes it, x1/n as x1_n
    if node in ("0", "gnd"):
        return "0"
    return "_".join(path + [base_net(node)])


def base_net(node):
    # The rc view splits a net into pieces named NET__something around the port point NET
    stem = node.split("__", 1)[0]
    return stem or node


def _logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0].split(" $ ", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def _tokens(text):
    # Keep {..} and '..' expressions whole, and join "name = value" into one token
    text = re.sub(r"\s*=\s*", "=", text)
    return re.findall(r"(?:[^\s{']+|\{[^}]*\}|'[^']*')+", text)


def _element(number, tokens):
    name = tokens[0].lower()
    words = [token for token in tokens[1:] if "=" not in token and token.lower() != "params:"]
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
    kind = name[0]
    if kind == "x":
        if len(words) < 2:
            raise NetlistError(f"line {number}: instance {name} has no nodes")
        return Element(name, [word.lower() for word in words[:-1]], words[-1].lower(), params,
                       number)
    counts = {"m": 4, "r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "e": 4, "g": 4, "n": 4,
              "q": 3}
    if kind not in counts:
        return Element(name, [], "", params, number)
    count = min(counts[kind], len(words))
    model = words[count].lower() if len(words) > count else ""
    return Element(name, [word.lower() for word in words[:count]], model, params, number)


def parse(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist is missing")
    text = path.read_text(errors="replace")
    subcircuits = {}
    current = None
    for number, line in _logical_lines(text):
        tokens = _tokens(line)
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: line {number}: .subckt inside {current.name}")
            if len(tokens) < 2:
                raise NetlistError(f"{path}: line {number}: .subckt without a name")
            ports = [token.lower() for token in tokens[2:]
                     if "=" not in token and token.lower() != "params:"]
            current = Subcircuit(tokens[1].lower(), ports)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}: line {number}: .ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif keyword.startswith("."):
            continue
        elif current is not None:
            current.elements.append(_element(number, tokens))
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    return Netlist(path, text.splitlines(), subcircuits)


def deck_lines(path):
    # Logical lines of a deck in the order ngspice reads them, with every .include and .lib
    # read in place. The deck's first line is its title, which ngspice never reads as a card.
    lines = []
    _read_into(Path(path), None, lines, "", [], title=True)
    return lines


def _read_into(path, section, lines, where, ancestors, title=False):
    if not path.is_file():
        raise NetlistError(f"{where}{path} is missing")
    key = (path.resolve(), section)
    if key in ancestors:
        raise NetlistError(f"{where}{path} includes itself")
    text = path.read_text(errors="replace")
    if title:
        text = "\n" + text.split("\n", 1)[1] if "\n" in text else ""

    # Take the lines outside every section for an .include, and one section's for a .lib
    inside, found, control = None, section is None, False
    for number, line in _logical_lines(text):
        tokens = _tokens(line)
        keyword = tokens[0].lower()
        if keyword == ".lib" and len(tokens) == 2:
            inside = tokens[1].lower()
            found = found or inside == section
        elif keyword == ".endl":
            inside = None
        elif inside != section:
            continue
        elif keyword in (".control", ".endc"):
            control = keyword == ".control"
        elif control:
            continue
        elif keyword == ".end":
            break
        elif keyword in (".include", ".inc", ".lib"):
            wanted = 3 if keyword == ".lib" else 2
            if len(tokens) != wanted:
                raise NetlistError(f"{path}: line {number}: {keyword} needs "
                                   f"{'a file and a section' if wanted == 3 else 'a file'}")
            target = path.parent / tokens[1].strip("\"'")
            part = tokens[2].lower() if wanted == 3 else None
            _read_into(target, part, lines, f"{path}: line {number}: ", ancestors + [key])
        else:
            lines.append((path, number, line))
    if not found:
        raise NetlistError(f"{where}{path} has no section {section}")


def definitions(lines, name):
    # Every definition of a subcircuit at the deck's top level, in reading order. ngspice keeps
    # the first and warns that it ignores each later one.
    name = name.lower()
    found, current, depth = [], None, 0
    for source, number, line in lines:
        tokens = _tokens(line)
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            depth += 1
            if depth == 1 and len(tokens) > 1 and tokens[1].lower() == name:
                ports = [token.lower() for token in tokens[2:]
                         if "=" not in token and token.lower() != "params:"]
                current = Subcircuit(name, ports, source=source, line=number)
        elif keyword == ".ends":
            if depth == 0:
                raise NetlistError(f"{source}: line {number}: .ends without .subckt")
            depth -= 1
            if depth == 0 and current is not None:
                found.append(current)
                current = None
        elif current is not None and depth == 1 and not keyword.startswith("."):
            current.elements.append(_element(number, tokens))
    if depth:
        raise NetlistError("a .subckt of the deck has no .ends")
    return found


def require_empty(deck, name):
    # The definition that ngspice keeps must hold no element
    found = definitions(deck_lines(deck), name)
    if not found:
        raise NetlistError(f"{deck}: no definition of subcircuit {name} in the deck or its "
                           "includes")
    first = found[0]
    if first.elements:
        names = ", ".join(element.name for element in first.elements)
        raise NetlistError(
            f"{deck}: the first definition of {name}, which ngspice keeps, is at "
            f"{first.source} line {first.line} and holds {len(first.elements)} elements "
            f"({names})")
    return found


def ignored_definitions(log, name):
    # Count the later definitions of a subcircuit that ngspice's log says it ignored
    path = Path(log)
    if not path.is_file():
        raise NetlistError(f"{path}: ngspice log is missing")
    warning = re.compile(rf"redefinition of \.subckt {re.escape(name.lower())}, ignored", re.I)
    return len(warning.findall(path.read_text(errors="replace")))


def mos(devices, model, gate=None, source=None, drain=None):
    # The extractor writes drain and source in either order, so try both readings
    found = []
    for device in devices:
        if device.model != model or len(device.nets) != 4:
            continue
        if gate is not None and device.terminal("g") != gate:
            continue
        for reading in (device, device.turned()):
            if source is not None and reading.terminal("s") != source:
                continue
            if drain is not None and reading.terminal("d") != drain:
                continue
            found.append(reading)
            break
    return found


def require(devices, what, **terminals):
    found = mos(devices, **terminals)
    if not found:
        wanted = ", ".join(f"{role} on {net}" for role, net in terminals.items()
                           if role != "model")
        raise NetlistError(f"no device for {what} ({wanted})")
    return found


def core_devices(netlist, cell="lna_core"):
    # Find M1, M2 and M3 by model and terminal nets, finger by finger
    devices = netlist.flatten(cell)
    nets = {net for device in devices for net in device.nets}
    for net in ("g1", "src", "m1d", "drain", "vcas", "g3", "out", "vss"):
        if net not in nets:
            raise NetlistError(f"{netlist.path}: net {net} is on no device of {cell}")
    return {
        "m1": require(devices, "M1", model="sg13_lv_nmos", gate="g1", source="src",
                      drain="m1d"),
        "m2": require(devices, "M2", model="sg13_lv_nmos", gate="vcas", source="m1d",
                      drain="drain"),
        "m3": require(devices, "M3", model="sg13_lv_nmos", gate="g3", source="vss",
                      drain="out"),
    }


def operating_vector(device, prefix, quantity):
    # The kit wraps each MOS in a subcircuit whose OSDI instance is N<model>
    if device.name[0] == "x" and device.model in MOS_MODELS:
        return f"@n.{prefix}.{device.instance}.n{device.model}[{quantity}]"
    if device.name[0] == "m":
        return f"@m.{prefix}.{device.instance}[{quantity}]"
    raise NetlistError(f"device {device.instance} ({device.model}) has no operating point vector")


def m1_reference(devices, m1):
    # The M1 reference is the NMOS whose gate net reaches g1 through one rppd (R_b), with M1's
    # length and its source on vss or, when tied as a Kelvin connection, on src
    gates = set()
    for device in devices:
        if device.model == "rppd" and len(device.nets) >= 2 and "g1" in device.nets[:2]:
            gates.update(net for net in device.nets[:2] if net != "g1")
    lengths = {value(device.params.get("l"), device, "l") for device in m1}
    found = {}
    for gate in sorted(gates):
        for source in ("vss", "src"):
            for device in mos(devices, "sg13_lv_nmos", gate=gate, source=source):
                if value(device.params.get("l"), device, "l") in lengths:
                    found.setdefault(device.instance, device)
    if not found:
        raise NetlistError(
            "no M1 reference (an NMOS of M1's length on src or vss whose gate reaches g1 "
            "through one rppd)")
    drains = {device.terminal("d") for device in found.values()}
    if len(drains) > 1:
        raise NetlistError(f"the M1 reference is ambiguous, drains on {', '.join(sorted(drains))}")
    return list(found.values())


def vdd_mirror(devices):
    # PMOS on vdd that share their gate with a diode-connected PMOS on vdd. Dummies are tied
    # off with every terminal on vdd, so a gate on vdd is no mirror.
    gates = {device.terminal("g") for device in mos(devices, "sg13_lv_pmos", source="vdd")
             if device.terminal("g") == device.terminal("d") != "vdd"}
    found = [device for gate in sorted(gates)
             for device in mos(devices, "sg13_lv_pmos", gate=gate, source="vdd")]
    if not found:
        raise NetlistError("no PMOS mirror fed from vdd (a diode-connected PMOS with its source "
                           "on vdd and the PMOS on its gate)")
    return found


def output_load(devices):
    # R_O is the rppd from vdd to out
    found = [device for device in devices
             if device.model == "rppd" and len(device.nets) >= 2
             and set(device.nets[:2]) == {"vdd", "out"}]
    if not found:
        raise NetlistError("no R_O (an rppd from vdd to out)")
    return found


def head(device, net):
    # The node of a two-terminal element on the given net
    for own, node in zip(device.nets[:2], device.nodes[:2]):
        if own == net:
            return node
    raise NetlistError(f"device {device.instance} has no terminal on {net}")


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


def value(text, device, key):
    if text is None:
        raise NetlistError(f"device {device.instance} has no {key}")
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if match is None:
        raise NetlistError(f"device {device.instance}: {key}={text} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def width(devices):
    # Total drawn width, counting the multiplier
    return sum(value(device.params.get("w"), device, "w")
               * value(device.params.get("m", "1"), device, "m") for device in devices)


def mirror_ratio(mirror, reference, what):
    ratio = width(mirror) / width(reference)
    whole = round(ratio)
    if whole < 1 or abs(ratio - whole) > 0.01 * whole:
        raise NetlistError(f"{what} is {ratio:.4g} times as wide as its reference, which is not "
                           "a whole number within 1%")
    return whole
