#!/usr/bin/env python3
# Current density and series resistance of drawn paths

import math
import os
import sys
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
DERATING = 0.75
SAMPLE_STEP = 0.05
LABEL_DATATYPE = 25

# Metal stack from bottom to top, with the cut layer above each metal
METALS = [
    ("metal1", "Metal1", (8, 0)),
    ("metal2", "Metal2", (10, 0)),
    ("metal3", "Metal3", (30, 0)),
    ("metal4", "Metal4", (50, 0)),
    ("metal5", "Metal5", (67, 0)),
    ("topmetal1", "TopMetal1", (126, 0)),
    ("topmetal2", "TopMetal2", (134, 0)),
]
VIAS = [
    ("Via1", (19, 0)),
    ("Via2", (29, 0)),
    ("Via3", (49, 0)),
    ("Via4", (66, 0)),
    ("TopVia1", (125, 0)),
    ("TopVia2", (133, 0)),
]
LAYER_INDEX = {name: index for index, (name, _, _) in enumerate(METALS)}


class InputError(Exception):
    pass


class TraceError(Exception):
    pass


def reason(error):
    return getattr(error, "strerror", None) or str(error)


def say(line):
    print(line, flush=True)


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


# Read the tech LEF limits

def lef_statements(text):
    blocks = {}
    name = None
    for line in text.splitlines():
        words = line.split("#", 1)[0].split()
        if name is None:
            # Take only block headers, because VIA and SITE blocks also name layers
            if len(words) == 2 and words[0] == "LAYER" and words[1] not in blocks:
                name = words[1]
                blocks[name] = []
        elif words == ["END", name]:
            name = None
        else:
            blocks[name] += words
    return {layer: [statement.split() for statement in " ".join(words).split(";")]
            for layer, words in blocks.items()}


def lef_value(blocks, layer, keywords, lef):
    for statement in blocks.get(layer, []):
        head = statement[:len(keywords)]
        if head == keywords and len(statement) > len(keywords):
            try:
                return number(statement[len(keywords)])
            except ValueError:
                break
    raise InputError(f"tech LEF {lef} gives no {' '.join(keywords)} for {layer}")


def read_limits(pdk_root):
    lef = Path(pdk_root) / KIT / TECH_LEF
    try:
        text = lef.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read tech LEF {lef}: {reason(error)}")
    blocks = lef_statements(text)
    metals = {}
    for name, lef_name, _ in METALS:
        metals[name] = {
            "current": lef_value(blocks, lef_name, ["DCCURRENTDENSITY", "AVERAGE"], lef),
            "sheet": lef_value(blocks, lef_name, ["RESISTANCE", "RPERSQ"], lef),
        }
    vias = {}
    for name, _ in VIAS:
        vias[name] = {
            "current": lef_value(blocks, name, ["DCCURRENTDENSITY", "AVERAGE"], lef),
            "resistance": lef_value(blocks, name, ["RESISTANCE"], lef),
        }
    return metals, vias


# Parse the path file

def read_paths(path_file):
    try:
        lines = Path(path_file).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read path file {path_file}: {reason(error)}")
    paths = []
    for number_of_line, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "path" and len(words) == 5:
                budget = None if words[4] == "-" else number(words[4])
                current = number(words[3])
                if current < 0 or (budget is not None and budget < 0):
                    raise ValueError(line)
                paths.append({"name": words[1], "net": words[2], "current": current,
                              "budget": budget, "points": []})
            elif words[0] == "point" and len(words) == 4 and paths \
                    and words[1] in LAYER_INDEX:
                paths[-1]["points"].append((words[1], number(words[2]), number(words[3])))
            else:
                raise ValueError(line)
        except ValueError:
            raise InputError(f"path file {path_file} line {number_of_line} not understood: "
                             f"{line.strip()}")
    if not paths:
        raise InputError(f"path file {path_file} holds no path")
    return paths


# Extract the nets of the flattened top cell

class Geometry:
    def __init__(self, gds):
        if not Path(gds).is_file():
            raise InputError(f"cannot read GDS {gds}: no such file")
        layout = db.Layout()
        try:
            layout.read(str(gds))
        except RuntimeError as error:
            raise InputError(f"cannot read GDS {gds}: {error}")
        tops = layout.top_cells()
        if len(tops) != 1:
            raise InputError(f"GDS {gds} has {len(tops)} top cells, expected one")
        top = tops[0]
        self.dbu = layout.dbu
        self.top = top.name
        self.netlist = db.LayoutToNetlist(top.name, layout.dbu)

        def shapes(layer, datatype):
            return top.begin_shapes_rec(layout.layer(layer, datatype))

        self.metals = []
        self.cuts = []
        for index, (name, _, (layer, datatype)) in enumerate(METALS):
            metal = db.Region(shapes(layer, datatype))
            labels = db.Texts(shapes(layer, LABEL_DATATYPE))
            self.netlist.register(metal, name)
            self.netlist.register(labels, f"{name}_label")
            self.netlist.connect(metal)
            self.netlist.connect(metal, labels)
            if index > 0:
                self.netlist.connect(self.cuts[-1], metal)
            if index < len(VIAS):
                via_name, (layer, datatype) = VIAS[index]
                cut = db.Region(shapes(layer, datatype))
                self.netlist.register(cut, via_name)
                self.netlist.connect(cut)
                self.netlist.connect(metal, cut)
                self.cuts.append(cut)
            self.metals.append(metal)
        self.netlist.extract_netlist()
        self.merged_cuts = [cut.merged() for cut in self.cuts]

        self.label_names = set()
        for net in self.netlist.netlist().top_circuit().each_net():
            self.label_names |= self.names(net)
        self.pieces = {}

    @staticmethod
    def names(net):
        return set(net.name.split(",")) if net is not None and net.name else set()

    def point(self, x, y):
        return db.Point(round(x / self.dbu), round(y / self.dbu))

    def net_at(self, layer, point):
        return self.netlist.probe_net(self.metals[layer], point)

    def metal_of(self, net, layer):
        key = (net.cluster_id, layer)
        if key not in self.pieces:
            self.pieces[key] = self.netlist.shapes_of_net(net, self.metals[layer], True).merged()
        return self.pieces[key]

    def piece_at(self, net, layer, point):
        probe = db.Region(db.Box(point, point).enlarged(1))
        return self.metal_of(net, layer).interacting(probe)


# Trace one path

def where(geometry, point):
    return f"({point.x * geometry.dbu:g}, {point.y * geometry.dbu:g})"


def widths_along(geometry, metal, start, end):
    horizontal = start.y == end.y
    low, high = sorted((start.x, end.x) if horizontal else (start.y, end.y))
    across = start.y if horizontal else start.x
    step = max(1, round(SAMPLE_STEP / geometry.dbu))

    # Collect breakpoints at vertex projections and on the sample grid
    vertices = set()
    for polygon in metal.each():
        points = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            points += list(polygon.each_point_hole(hole))
        vertices |= {point.x if horizontal else point.y for point in points}
    vertices = {value for value in vertices if low <= value <= high}
    breaks = sorted(vertices | set(range(low, high, step)) | {low, high})

    # Sample between breakpoints and either side of every vertex
    samples = {(left + right) // 2 for left, right in zip(breaks, breaks[1:]) if right - left >= 2}
    for value in vertices:
        samples |= {value - 1, value + 1}
    samples |= {low, high} - vertices
    samples = sorted(value for value in samples if low <= value <= high)

    # Cut the metal perpendicular to the segment at every sample
    box = metal.bbox()
    bottom, top = (box.bottom - 1, box.top + 1) if horizontal else (box.left - 1, box.right + 1)
    lines = db.Edges()
    for value in samples:
        lines.insert(db.Edge(value, bottom, value, top) if horizontal
                     else db.Edge(bottom, value, top, value))
    sections = {}
    for edge in (lines & metal).each():
        value = edge.p1.x if horizontal else edge.p1.y
        ends = sorted((edge.p1.y, edge.p2.y) if horizontal else (edge.p1.x, edge.p2.x))
        if ends[0] <= across <= ends[1]:
            sections[value] = (ends[1] - ends[0]) * geometry.dbu
    missing = [value for value in samples if value not in sections]
    if missing:
        raise TraceError(f"no metal across the segment at {missing[0] * geometry.dbu:g} um")

    # Give every sample the stretch nearest to it
    stretches = []
    for index, value in enumerate(samples):
        left = low if index == 0 else (samples[index - 1] + value) / 2
        right = high if index == len(samples) - 1 else (value + samples[index + 1]) / 2
        stretches.append(((right - left) * geometry.dbu, sections[value]))
    return stretches


def trace_segment(geometry, limits, net, layer, start, end, current):
    name = METALS[layer][0]
    if start.x != end.x and start.y != end.y:
        raise TraceError(f"{name} segment {where(geometry, start)} to {where(geometry, end)} "
                         "is neither horizontal nor vertical")
    metal = geometry.metal_of(net, layer)
    line = db.Edges([db.Edge(start, end)])
    outside = line.outside_part(metal)
    if not outside.is_empty():
        edge = next(iter(outside.each()))
        raise TraceError(f"{name} segment {where(geometry, start)} to {where(geometry, end)} "
                         f"leaves the metal at {where(geometry, edge.p1)}")
    metal = metal.interacting(line)
    stretches = widths_along(geometry, metal, start, end)
    sheet = limits[name]["sheet"]
    width = min(width for _, width in stretches)
    return {
        "layer": name,
        "width": width,
        "density": current / width,
        "limit": limits[name]["current"],
        "resistance": sum(length * sheet / width for length, width in stretches),
    }


def trace_change(geometry, limits, net, layer, next_layer, point, current):
    changes = []
    direction = 1 if next_layer > layer else -1
    for here in range(layer, next_layer, direction):
        there = here + direction
        via, _ = VIAS[min(here, there)]
        found = geometry.net_at(there, point)
        if found is None:
            raise TraceError(f"no {METALS[there][0]} at {where(geometry, point)} "
                             "for the layer change")
        overlap = geometry.piece_at(net, here, point) & geometry.piece_at(found, there, point)
        cuts = geometry.merged_cuts[min(here, there)].inside(overlap).count()
        if cuts == 0:
            raise TraceError(f"no {via} cut between {METALS[here][0]} and "
                             f"{METALS[there][0]} at {where(geometry, point)}")
        changes.append({
            "via": via,
            "cuts": cuts,
            "per_cut": current / cuts,
            "limit": limits[via]["current"],
            "resistance": limits[via]["resistance"] / cuts,
        })
        net = found
    return changes, net


def trace_path(geometry, limits, path):
    metals, vias = limits
    if path["net"] not in geometry.label_names:
        raise TraceError(f"missing net {path['net']}, no text label of that name in the GDS")
    if len(path["points"]) < 2:
        raise TraceError("fewer than two points")

    tracks = []
    changes = []
    net = None
    previous = None
    for layer_name, x, y in path["points"]:
        layer = LAYER_INDEX[layer_name]
        point = geometry.point(x, y)

        # Follow the metal or the cuts from the previous point
        if previous is not None:
            previous_layer, start = previous
            if previous_layer == layer:
                if start != point:
                    tracks.append(trace_segment(geometry, metals, net, layer, start, point,
                                                path["current"]))
            elif start == point:
                found, net = trace_change(geometry, vias, net, previous_layer, layer, point,
                                          path["current"])
                changes += found
            else:
                raise TraceError(f"{METALS[previous_layer][0]} {where(geometry, start)} to "
                                 f"{layer_name} {where(geometry, point)} changes layer "
                                 "and position at once")

        # Check that the point sits on the labelled net
        found = geometry.net_at(layer, point)
        if path["net"] not in geometry.names(found):
            if found is None:
                where_found = "off metal"
            elif found.name:
                where_found = f"on net {found.name}"
            else:
                where_found = "on unlabelled metal"
            raise TraceError(f"point {layer_name} {x:g} {y:g} is {where_found}, "
                             f"not on net {path['net']}")
        net = found
        previous = (layer, point)

    resistance = sum(item["resistance"] for item in tracks + changes)
    return tracks, changes, resistance


# Judge and report one path

def report(path, tracks, changes, resistance):
    faults = []
    fields = [f"{path['name']}", f"net {path['net']}", f"{path['current']:.3f} mA"]

    if tracks:
        worst = max(tracks, key=lambda item: (item["density"] / item["limit"], -item["width"]))
        allowed = DERATING * worst["limit"]
        fields.append(f"width {worst['width']:.3f} um {worst['layer']} "
                      f"{worst['density']:.3f}/{allowed:.3f} mA/um")
        faults += [f"current density on {item['layer']}" for item in tracks
                   if item["density"] > DERATING * item["limit"]]
    else:
        fields.append("width none")

    if changes:
        worst = max(changes, key=lambda item: (item["per_cut"] / item["limit"], -item["cuts"]))
        allowed = DERATING * worst["limit"]
        fields.append(f"cuts {worst['cuts']} {worst['via']} "
                      f"{worst['per_cut']:.3f}/{allowed:.3f} mA/cut")
        faults += [f"current per {item['via']} cut" for item in changes
                   if item["per_cut"] > DERATING * item["limit"]]
    else:
        fields.append("cuts none")

    if path["budget"] is None:
        fields.append(f"resistance {resistance:.4f} ohm")
    else:
        fields.append(f"resistance {resistance:.4f}/{path['budget']:.4f} ohm")
        if resistance > path["budget"]:
            faults.append("resistance over budget")

    faults = list(dict.fromkeys(faults))
    fields.append("OVER: " + ", ".join(faults) if faults else "ok")
    say("  " + "  ".join(fields))
    return not faults


def main(arguments):
    if len(arguments) != 2:
        say("usage: em_check.py GDS PATHS")
        return 2
    gds, path_file = arguments
    try:
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
        limits = read_limits(pdk_root)
        say(f"em_check: limits from {KIT} tech LEF, derated to {DERATING:.0%}")
        paths = read_paths(path_file)
        say(f"em_check: {len(paths)} path{'s' if len(paths) != 1 else ''} in {path_file}")
        geometry = Geometry(gds)
        say(f"em_check: read {geometry.top} from {gds}, "
            f"{len(geometry.label_names)} label names")
    except InputError as error:
        say(f"em_check: error: {error}")
        return 2

    over = 0
    untraced = 0
    for path in paths:
        try:
            tracks, changes, resistance = trace_path(geometry, limits, path)
        except TraceError as error:
            say(f"  {path['name']}  net {path['net']}  NOT TRACED: {error}")
            untraced += 1
            continue
        if not report(path, tracks, changes, resistance):
            over += 1

    summary = f"em_check: {len(paths)} path{'s' if len(paths) != 1 else ''}, {over} over"
    if untraced:
        summary += f", {untraced} not traced"
    say(summary)
    return 1 if over or untraced else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
