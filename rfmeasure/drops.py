# Supply drops and mirror errors at the bias point

from dataclasses import dataclass, field

from rfmeasure import MeasureError, corebench
from rfmeasure import netlist as spice

GROUND = "0"
FIGURES = ("src_drop_mv", "vss_drop_mv", "vdd_drop_mv", "m1_mirror_error_pct",
           "m3_mirror_error_pct")


@dataclass
class Drop:
    port: str
    pieces: list


@dataclass
class Mirror:
    ratio: int
    mirror: list
    reference: list


@dataclass
class Plan:
    drops: dict = field(default_factory=dict)
    mirrors: dict = field(default_factory=dict)
    voltages: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)

    def voltage(self, node):
        # Name each node once, and leave ground unprobed
        if node == GROUND:
            return None
        for name, known in self.voltages.items():
            if known == node:
                return name
        name = f"node_{len(self.voltages)}"
        self.voltages[name] = node
        return name

    def current(self, stem, devices):
        names = []
        for index, device in enumerate(devices):
            name = f"{stem}_{index}_ids"
            self.currents[name] = spice.operating_vector(device, corebench.CORE, "ids")
            names.append(name)
        return names


def plan(netlist, devices, m3_reference, cell="lna_core"):
    flat = netlist.flatten(cell)
    ports = corebench.port_nodes(netlist, cell)
    missing = [net for net in ("src", "vss", "vdd") if net not in ports]
    if missing:
        raise spice.NetlistError(f"{netlist.path}: {cell} has no port {', '.join(missing)}")
    checks = Plan()

    def pieces(found, role):
        return [(device.instance, checks.voltage(corebench.node_name(device.piece(role), ports)))
                for device in found]

    # Find the M1 reference, the PMOS mirror on vdd and R_O by their shapes
    m1_reference = spice.m1_reference(flat, devices["m1"])
    on_vss = [device for device in m1_reference if device.terminal("s") == "vss"]
    mirror = spice.vdd_mirror(flat)
    load = spice.output_load(flat)

    # Compare each source piece with its port point
    checks.drops["src_drop_mv"] = Drop(checks.voltage(ports["src"]), pieces(devices["m1"], "s"))
    checks.drops["vss_drop_mv"] = Drop(checks.voltage(ports["vss"]),
                                       pieces(devices["m3"] + m3_reference + on_vss, "s"))
    heads = [(device.instance,
              checks.voltage(corebench.node_name(spice.head(device, "vdd"), ports)))
             for device in load]
    checks.drops["vdd_drop_mv"] = Drop(checks.voltage(ports["vdd"]), heads + pieces(mirror, "s"))

    # Take each mirror ratio from the drawn widths
    for branch, reference in (("m1", m1_reference), ("m3", m3_reference)):
        ratio = spice.mirror_ratio(devices[branch], reference, branch.upper())
        checks.mirrors[f"{branch}_mirror_error_pct"] = Mirror(
            ratio, checks.current(f"mirror_{branch}", devices[branch]),
            checks.current(f"reference_{branch}", reference))
    return checks


def probes(checks):
    lines = [f"let {name} = v({node})" for name, node in checks.voltages.items()]
    lines += [f"let {name} = {vector}" for name, vector in checks.currents.items()]
    return lines, list(checks.voltages) + list(checks.currents)


def figures(checks, printed):
    def level(name):
        if name is None:
            return 0.0
        if name not in printed:
            raise MeasureError(f"no value printed for {name}")
        return printed[name]

    result = {}
    for figure, drop in checks.drops.items():
        if not drop.pieces:
            raise MeasureError(f"{figure}: no device pieces to compare with the port")
        port = level(drop.port)
        result[figure] = 1e3 * max(abs(level(name) - port) for _, name in drop.pieces)

    for figure, mirror in checks.mirrors.items():
        # Sum magnitudes, because a turned finger may report a negative current
        own = sum(abs(level(name)) for name in mirror.mirror)
        reference = sum(abs(level(name)) for name in mirror.reference)
        if not mirror.mirror or reference == 0:
            raise MeasureError(f"{figure}: the mirror or its reference carries no current")
        result[figure] = 100 * abs(own / (mirror.ratio * reference) - 1)
    return result
